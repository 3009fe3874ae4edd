"""A small Liberty reader: groups, simple and complex attributes (enough to compare tables)."""
from __future__ import annotations

import re
from dataclasses import dataclass, field

_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # simple: name -> str; complex: name -> list
    groups: list = field(default_factory=list)

    def find(self, kind, arg=None):
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]


def _tokens(text):
    for m in _TOK.finditer(text):
        if m.group(1) or m.group(3):
            continue
        t = m.group(2) or m.group(4) or m.group(5)
        if t is not None:
            yield t


def parse(text: str) -> Group:
    toks = list(_tokens(text))
    pos = 0

    def unq(t):
        return t[1:-1] if t.startswith('"') else t

    def group_body(g):
        nonlocal pos
        while toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] not in (";", "}") and not (len(val) and toks[pos + 0] and False):
                    val.append(unq(toks[pos]))
                    pos += 1
                    if toks[pos - 1] != "" and toks[pos] not in (";",) and toks[pos + 1] in (":", "("):
                        break
                if toks[pos] == ";":
                    pos += 1
                g.attrs[name] = " ".join(val)
            elif toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(unq(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sub = Group(name, args)
                    group_body(sub)
                    pos += 1
                    g.groups.append(sub)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.attrs.setdefault(name, args)
            else:
                raise ValueError(f"Liberty: unexpected token {toks[pos]!r} after {name!r}")

    root = Group("root", [])
    name = toks[pos]; pos += 1
    assert toks[pos] == "("; pos += 1
    args = []
    while toks[pos] != ")":
        args.append(unq(toks[pos])); pos += 1
    pos += 2
    lib = Group(name, args)
    group_body(lib)
    root.groups.append(lib)
    return lib


def values(table: Group) -> list[list[float]]:
    return [[float(x) for x in row.split(",")] for row in table.attrs["values"]]
