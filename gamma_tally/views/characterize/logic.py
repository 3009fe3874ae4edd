"""Liberty boolean expressions and a cycle-free behavioural model of a cell.

Expressions: identifiers, 0/1, `!x`, `x'`, `&` or `*` (and), `|` or `+` (or), `^` (xor),
parentheses. The model steps one input change at a time, which is how every stimulus
of the characterizer is built, so "which edge did what" is never ambiguous.
"""
from __future__ import annotations

import itertools
import re
from collections import deque
from dataclasses import dataclass, field

Z = "Z"


class SpecError(ValueError):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class Expr:
    """A parsed Liberty boolean expression."""

    def __init__(self, text: str):
        if not isinstance(text, str) or not text.strip():
            raise SpecError(f"empty boolean expression: {text!r}")
        self.text = text
        self._toks = []
        for m in _TOKEN.finditer(text):
            if m.group(0).strip() == "":
                continue
            if m.group(3) and m.group(3) not in "!'&*|+^()":
                raise SpecError(f"expression {text!r}: unexpected {m.group(3)!r}")
            self._toks.append(m.group(1) or m.group(2) or m.group(3))
        self._pos = 0
        self.tree = self._or()
        if self._pos != len(self._toks):
            raise SpecError(f"expression {text!r}: unexpected {self._toks[self._pos]!r}")
        self.names = sorted(self._collect(self.tree))

    # grammar: or := xor ('|' xor)* ; xor := and ('^' and)* ; and := unary (('&'|'*') unary)*
    def _peek(self):
        return self._toks[self._pos] if self._pos < len(self._toks) else None

    def _eat(self):
        t = self._peek()
        if t is None:
            raise SpecError(f"expression {self.text!r} ends early")
        self._pos += 1
        return t

    def _or(self):
        node = self._xor()
        while self._peek() in ("|", "+"):
            self._eat()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == "^":
            self._eat()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._unary()
        while self._peek() in ("&", "*"):
            self._eat()
            node = ("and", node, self._unary())
        return node

    def _unary(self):
        t = self._eat()
        if t == "!":
            node = ("not", self._unary())
        elif t == "(":
            node = self._or()
            if self._eat() != ")":
                raise SpecError(f"expression {self.text!r}: missing ')'")
        elif t in ("0", "1"):
            node = ("const", int(t))
        elif re.match(r"[A-Za-z_]", t):
            node = ("var", t)
        else:
            raise SpecError(f"expression {self.text!r}: unexpected {t!r}")
        while self._peek() == "'":
            self._eat()
            node = ("not", node)
        return node

    def _collect(self, n):
        if n[0] == "var":
            return {n[1]}
        if n[0] == "const":
            return set()
        return set().union(*(self._collect(c) for c in n[1:]))

    def __call__(self, env: dict) -> int:
        return self._ev(self.tree, env)

    def _ev(self, n, env):
        op = n[0]
        if op == "var":
            try:
                return int(env[n[1]])
            except KeyError:
                raise SpecError(f"expression {self.text!r}: {n[1]} is not a pin or state") from None
        if op == "const":
            return n[1]
        if op == "not":
            return 1 - self._ev(n[1], env)
        a, b = self._ev(n[1], env), self._ev(n[2], env)
        return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


@dataclass
class Model:
    """Inputs, outputs and (at most one) state bit of a cell.

    kind: "comb", "ff" or "latch". For ff: clocked_on, next_state, clear, preset; for
    latch: enable, data_in, clear, preset. Outputs: function over inputs and the state
    names (state[0] = stored value, state[1] = its complement); three_state per output.
    """
    inputs: list[str]
    outputs: dict[str, Expr]
    three_state: dict[str, Expr] = field(default_factory=dict)
    kind: str = "comb"
    state: tuple[str, str] = ("IQ", "IQN")
    seq: dict[str, Expr] = field(default_factory=dict)

    def env(self, v: dict, s) -> dict:
        e = dict(v)
        if self.kind != "comb":
            e[self.state[0]] = s
            e[self.state[1]] = 1 - s
        return e

    def step(self, old: dict, new: dict, s):
        """State after the inputs change from old to new (s: 0, 1 or None = unknown)."""
        if self.kind == "comb":
            return None
        q = self.seq
        if self.kind == "ff":
            if q["clocked_on"](old) == 0 and q["clocked_on"](new) == 1:
                if s is None:
                    try:  # next state may not depend on the stored value
                        a, b = q["next_state"](self.env(new, 0)), q["next_state"](self.env(new, 1))
                        s = a if a == b else None
                    except SpecError:
                        s = None
                else:
                    s = q["next_state"](self.env(new, s))
        else:
            if q["enable"](new):
                s = q["data_in"](new)
        clr = q.get("clear") and q["clear"](new)
        pre = q.get("preset") and q["preset"](new)
        if clr:
            s = 0
        elif pre:
            s = 1
        return s

    def out(self, name: str, v: dict, s):
        if name in self.three_state and self.three_state[name](v):
            return Z
        if s is None and self.kind != "comb":
            f = self.outputs[name]
            a, b = f(self.env(v, 0)), f(self.env(v, 1))
            return a if a == b else None
        return self.outputs[name](self.env(v, s))

    def vectors(self):
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def power_up(self):
        """Node (vector tuple, state) at power-up: all inputs 0, state unknown unless forced."""
        z = dict.fromkeys(self.inputs, 0)
        return (tuple(0 for _ in self.inputs), None if self.kind == "comb" else self.step(z, z, None))

    def next_node(self, node, pin):
        vt, s = node
        i = self.inputs.index(pin)
        nt = vt[:i] + (1 - vt[i],) + vt[i + 1:]
        return (nt, self.step(dict(zip(self.inputs, vt)), dict(zip(self.inputs, nt)), s))

    def reachable(self, start=None):
        """{(vector tuple, state): shortest list of vectors from start (default power-up)}.

        One input changes per step; the first vector of each list is the start's.
        """
        start = start or self.power_up()
        paths = {start: [start[0]]}
        queue = deque([start])
        while queue:
            vt, s = queue.popleft()
            old = dict(zip(self.inputs, vt))
            for i, p in enumerate(self.inputs):
                nt = vt[:i] + (1 - vt[i],) + vt[i + 1:]
                new = dict(zip(self.inputs, nt))
                ns = self.step(old, new, s)
                key = (nt, ns)
                if key not in paths:
                    paths[key] = paths[(vt, s)] + [nt]
                    queue.append(key)
        return {k: v for k, v in paths.items() if self.kind == "comb" or k[1] is not None}
