"""The funcheck stimulus of gt_satb_1: a walk that takes every single-input change from
every reachable (input vector, OVF) pair, written into definition.json ("funcheck").

    python3 cells/gt_satb_1/bench/stimulus.py          # print the walk's size
    python3 cells/gt_satb_1/bench/stimulus.py --write  # store it in definition.json

Model (the Verilog model's function): RESET_B = 0 -> OVF = 0; CLK falling with
RESET_B = 1 -> OVF |= TC. The walk starts under reset with every input 0 and repeatedly
goes (shortest path) to the nearest transition not taken yet.
"""
import json
import sys
from collections import deque
from pathlib import Path

INPUTS = ["EN", "TC", "CLK", "RESET_B"]
DEF = Path(__file__).resolve().parents[1] / "definition.json"


def step(vec, pin, q):
    i = INPUTS.index(pin)
    new = vec[:i] + (1 - vec[i],) + vec[i + 1:]
    v = dict(zip(INPUTS, new))
    if not v["RESET_B"]:
        q = 0
    elif pin == "CLK" and not v["CLK"]:
        q = q | v["TC"]
    return new, q


def walk():
    start = ((0, 0, 0, 0), 0)
    nodes, todo = {start}, deque([start])
    while todo:                                   # every reachable (vector, OVF)
        n = todo.popleft()
        for p in INPUTS:
            m = step(*n[:1], p, n[1])
            if m not in nodes:
                nodes.add(m)
                todo.append(m)
    left = {(n, p) for n in nodes for p in INPUTS}
    cur, pins = start, []
    while left:
        prev, seen, todo = {cur: None}, {cur}, deque([cur])
        goal = None
        while todo and goal is None:              # BFS to the nearest node with an untaken edge
            n = todo.popleft()
            for p in INPUTS:
                if (n, p) in left:
                    goal = (n, p)
                    break
                m = step(n[0], p, n[1])
                if m not in seen:
                    seen.add(m)
                    prev[m] = (n, p)
                    todo.append(m)
        n, p = goal
        path = []
        while prev[n] is not None:
            n0, p0 = prev[n]
            path.append(p0)
            n = n0
        for p0 in reversed(path):
            left.discard((cur, p0))
            cur = step(cur[0], p0, cur[1])
            pins.append(p0)
        left.discard((cur, p))
        cur = step(cur[0], p, cur[1])
        pins.append(p)
    return start, pins, len(nodes)


def stimulus():
    (vec, _), pins, _ = walk()
    out = [dict(zip(INPUTS, vec))]
    for p in pins:
        i = INPUTS.index(p)
        vec = vec[:i] + (1 - vec[i],) + vec[i + 1:]
        out.append({p: vec[i]})
    return out


if __name__ == "__main__":
    _, pins, n = walk()
    print(f"{n} reachable (vector, OVF) pairs, {n * len(INPUTS)} transitions, walk of {len(pins)} changes")
    if "--write" in sys.argv:
        d = json.loads(DEF.read_text())
        d["funcheck"] = {"stimulus": stimulus()}
        DEF.write_text(json.dumps(d, indent=2) + "\n")
