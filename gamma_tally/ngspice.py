"""The project's one way to start ngspice: one thread, batch mode, every error raised.

Every simulation (characterization, function check, critical charge, cell benches, the
scripts in tests/cases) goes through `run`:

- the run folder gets the kit's `.spiceinit` (it loads the OSDI PSP models) with
  `set num_threads=1` added, and the deck as `<name>.sp`; ngspice runs there with
  `PDK=ihp-sg13g2` and `OMP_NUM_THREADS=1` (parallelism is by processes, one core each);
  its output goes to `<name>.log` there (a temporary folder is removed afterwards);
- a non-zero exit, any `Error`/`ERROR`/`fatal` line, an aborted analysis (timestep too
  small, transient solution failed) or a print of a vector that does not exist raises
  NgspiceError naming the deck and quoting the offending lines;
- the one exception is a measurement that did not find its event. ngspice 45 reports it
  as `Error: measure  NAME  KIND(WHICH) : out of interval` (stderr) and echoes the
  measurement line with `failed!`; such names are returned as `failed` when the caller
  allows it (`allow_failed_measurements`: True for any, or the names a bisection reads
  "no event" from as a result), and raise an error otherwise. Any other `Error: measure`
  line (unknown function, missing vector) fails the run;
- the timeout is a hang guard only: when it fires, NgspiceHang says the deck hung.

`version()` runs `ngspice -v` under the same rules (the characterizer's hash includes it).
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from collections.abc import Collection
from dataclasses import dataclass, field
from pathlib import Path

from .tech import KitError, kit_root

# Far beyond any deck of the project (seconds each): it only turns a hung simulator into
# an error, never into a result.
HANG_GUARD_S = 1800.0
SPICEINIT = ("libs.tech", "ngspice", ".spiceinit")

# `name = value` at a line start: `meas` results and `print` of a scalar.
MEASUREMENT = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", re.M)
# A measurement whose trigger, target, `when` or `at` is not in the simulated interval.
NO_EVENT = re.compile(r"^\s*Error: measure\s+(\S+)\s+\w+\(\w+\)\s*:\s*out of interval\s*$", re.I)
# ngspice's echo of any failed measurement line (`meas` in .control, `.meas` in the netlist).
MEAS_ECHO_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+)\b.*\bfailed!\s*$", re.I)
FAILURES = [re.compile(p, re.I) for p in (
    r"^\s*error\b",                                   # Error: ..., ERROR, ..., ERROR: fatal ...
    r"^\s*fatal\b",
    r"timestep too small",
    r"transient solution failed",
    r"simulation\(s\) aborted",
    r"is not available or has zero length",           # print/let of a vector that does not exist
)]


class NgspiceError(RuntimeError):
    """ngspice could not run the deck, or reported an error while running it."""


class NgspiceHang(NgspiceError):
    """ngspice ran longer than the hang guard."""


@dataclass
class Run:
    measurements: dict[str, float]                 # name (lower case) -> value
    failed: list[str] = field(default_factory=list)  # measurements that found no event
    log: str = ""                                  # stdout, then stderr


def spiceinit_text() -> str:
    """The kit's .spiceinit with one simulator thread."""
    try:
        path = kit_root().joinpath(*SPICEINIT)
    except KitError as exc:
        raise NgspiceError(str(exc)) from None
    if not path.is_file():
        raise NgspiceError(f"kit file missing: {path} (ngspice needs it to load the device models)")
    return path.read_text() + "\n* gamma-tally: one thread per ngspice process\nset num_threads=1\n"


def problems(log: str) -> tuple[list[str], list[str]]:
    """(offending lines, names of measurements that found no event) of an ngspice log."""
    bad, no_event, echoed = [], [], []
    continued = False                               # inside an error's indented continuation
    for line in log.splitlines():
        if line.startswith("Circuit: "):           # the deck's title, echoed
            continued = False
            continue
        m = NO_EVENT.match(line)
        if m:
            no_event.append(m.group(1).lower())
            continued = False
            continue
        m = MEAS_ECHO_FAILED.match(line)
        if m:
            echoed.append((m.group(1).lower(), line.strip()))
            continued = False
            continue
        if any(p.search(line) for p in FAILURES):
            bad.append(line.strip())
            continued = True
        elif continued and line[:1].isspace() and line.strip():
            bad[-1] += " " + line.strip()           # e.g. "Error: measure  m  :" + "\tno such function ..."
        else:
            continued = False
    # a measurement echoed as failed without its out-of-interval line failed otherwise
    bad += [ln for n, ln in echoed if n not in no_event]
    return bad, sorted(set(no_event), key=no_event.index)


def _check_name(name: str) -> None:
    if not name or "/" in name or "\\" in name or name.startswith("."):
        raise NgspiceError(f"deck name {name!r} must be a plain file name")


def run(deck: str, name: str = "deck", run_dir: Path | str | None = None,
        hang_guard_s: float = HANG_GUARD_S, allow_failed_measurements: bool | Collection[str] = False) -> Run:
    """Run `deck` as `<run_dir>/<name>.sp` with `ngspice -b` (run_dir None: a temporary
    folder, removed afterwards). Returns the measurements and the log; raises NgspiceError
    (NgspiceHang for a hang) on any error, and on a measurement that found no event
    unless allow_failed_measurements is True or names it."""
    _check_name(name)
    init = spiceinit_text()
    if run_dir is None:
        with tempfile.TemporaryDirectory(prefix=f"ngspice_{name}_") as tmp:
            return _run_in(Path(tmp), deck, name, init, hang_guard_s, allow_failed_measurements)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    return _run_in(run_dir, deck, name, init, hang_guard_s, allow_failed_measurements)


def _run_in(folder: Path, deck: str, name: str, init: str, hang_guard_s: float,
            allow_failed: bool | Collection[str]) -> Run:
    (folder / ".spiceinit").write_text(init)
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              env=env, timeout=hang_guard_s)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired as exc:
        tail = exc.stdout or b""
        tail = tail.decode(errors="replace") if isinstance(tail, bytes) else tail
        raise NgspiceHang(f"ngspice hung on deck {name}: still running after the {hang_guard_s:g} s hang "
                          f"guard, killed (the guard is not a result)\n{tail[-1500:]}") from None
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    bad, failed = problems(log)
    if proc.returncode != 0 or bad:
        lines = "\n".join(bad[:20]) or "(no error line; the log ends:)\n" + log[-2000:]
        raise NgspiceError(f"ngspice failed on deck {name} (exit {proc.returncode}):\n{lines}")
    if isinstance(allow_failed, str):            # one name, not its letters
        allow_failed = (allow_failed,)
    allowed = set(failed) if allow_failed is True else {n.lower() for n in allow_failed or ()}
    unexpected = [n for n in failed if n not in allowed]
    if unexpected:
        lines = [ln.strip() for ln in log.splitlines()
                 if (m := NO_EVENT.match(ln)) and m.group(1).lower() in unexpected]
        raise NgspiceError(f"ngspice on deck {name}: measurement(s) {', '.join(unexpected)} found no event:\n"
                           + "\n".join(lines[:20]))
    meas = {m.group(1).lower(): float(m.group(2)) for m in MEASUREMENT.finditer(proc.stdout)}
    return Run(meas, failed, log)


VERSION_GUARD_S = 60.0


def version(hang_guard_s: float = VERSION_GUARD_S) -> str:
    """The lines of `ngspice -v` that name ngspice (its version banner). A missing
    ngspice, a hang, a non-zero exit or a banner without the name raise NgspiceError."""
    try:
        proc = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=hang_guard_s,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH (its version is part of the characterizer's hash)") from None
    except subprocess.TimeoutExpired:
        raise NgspiceHang(f"`ngspice -v` hung: still running after the {hang_guard_s:g} s hang guard, "
                          f"killed") from None
    lines = [ln for ln in proc.stdout.splitlines() if "ngspice" in ln.lower()]
    if proc.returncode != 0 or not lines:
        raise NgspiceError(f"`ngspice -v` failed (exit {proc.returncode}), no version banner:\n"
                           f"{(proc.stdout + proc.stderr)[-1500:]}")
    return "\n".join(lines)
