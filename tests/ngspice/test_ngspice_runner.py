"""The project's ngspice runner (gamma_tally/ngspice.py) on small decks in ngspice 45: one
thread, every Error line fails the run, a measurement that found no event is returned as
failed only where the caller allows it, a hang is an error, a missing kit file is named."""
import os
import shutil
import stat
import tempfile
from pathlib import Path

import pytest

from gamma_tally import bench, ngspice
from gamma_tally.views import funcheck
from gamma_tally.views.characterize import manifest, spice

pytestmark = pytest.mark.skipif(
    not (shutil.which("ngspice") and os.environ.get("PDK_ROOT")),
    reason="needs ngspice and the kit under PDK_ROOT")

# An RC low-pass driven by a 1 ns ramp: `good` and `settled` find their events, `late` waits
# for a second rising edge that never comes (out of interval), `low_never` for a level never reached.
RC = """* runner test: RC low-pass
V1 in 0 PWL(0 0 1n 1)
R1 in out 1k
C1 out 0 1p
"""


def control(*lines, tran="tran 10p 5n"):
    return RC + ".control\n" + "\n".join([tran, *lines]) + "\n.endc\n.end\n"


GOOD = "meas tran good trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1"
SETTLED = "meas tran settled find v(out) at=4n"
LATE = "meas tran late trig v(in) val=0.5 rise=2 targ v(out) val=0.5 rise=1"
NEVER = "meas tran low_never when v(out)=2"


def test_measurements_parsed_and_run_folder_kept(tmp_path):
    res = ngspice.run(control(GOOD, SETTLED), "rc", run_dir=tmp_path / "run")
    assert set(res.measurements) == {"good", "settled"}
    assert 0.6e-9 < res.measurements["good"] < 0.9e-9       # RC = 1 ns, ramp 1 ns
    assert 0.9 < res.measurements["settled"] < 1.0
    assert res.failed == []
    assert sorted(p.name for p in (tmp_path / "run").iterdir()) == [".spiceinit", "rc.log", "rc.sp"]


def test_spiceinit_in_the_run_folder_sets_one_thread(tmp_path):
    kit_init = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    res = ngspice.run(control('echo "THREADS=$num_threads"', tran="op"), "threads", run_dir=tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    assert text.startswith(kit_init)                      # the kit's models are loaded as before
    assert text.rstrip().endswith("set num_threads=1")
    assert "THREADS=1" in res.log                           # and ngspice saw it


def test_kit_spiceinit_alone_has_no_thread_setting(tmp_path, monkeypatch):
    """Planted: the kit's .spiceinit without our line leaves ngspice without num_threads
    (so the check above can fail), and the runner reports ngspice's error."""
    kit_init = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    monkeypatch.setattr(ngspice, "spiceinit_text", lambda: kit_init)
    with pytest.raises(ngspice.NgspiceError, match=r"Error: num_threads: no such variable"):
        ngspice.run(control('echo "THREADS=$num_threads"', tran="op"), "threads", run_dir=tmp_path)
    assert "THREADS=1" not in (tmp_path / "threads.log").read_text()


def test_failed_measurement_is_returned_as_failed_and_nothing_else():
    res = ngspice.run(control(GOOD, LATE, NEVER, SETTLED), "nevent", allow_failed_measurements=True)
    assert res.failed == ["late", "low_never"]
    assert set(res.measurements) == {"good", "settled"}


def test_failed_dot_meas_is_returned_as_failed():
    """`.meas` in the netlist: ngspice prints the failure lines on stderr only."""
    deck = RC + ".tran 10p 5n\n" + "\n".join("." + m for m in (GOOD, LATE)) + "\n.end\n"
    res = ngspice.run(deck, "dotmeas", allow_failed_measurements=["late"])
    assert res.failed == ["late"]
    assert res.measurements["good"] > 0


def test_failed_measurement_fails_where_not_expected():
    with pytest.raises(ngspice.NgspiceError, match=r"(?s)deck strict: measurement\(s\) late found no event.*"
                                                    r"Error: measure\s+late\s+trig\(TRIG\) : out of interval"):
        ngspice.run(control(GOOD, LATE), "strict")


def test_failed_measurement_allowed_by_name_only():
    ngspice.run(control(GOOD, LATE), "byname", allow_failed_measurements=["LATE"])
    with pytest.raises(ngspice.NgspiceError, match=r"low_never found no event"):
        ngspice.run(control(GOOD, LATE, NEVER), "byname", allow_failed_measurements="late")


@pytest.mark.parametrize("line, named", [
    ("meas tran bad find v(nosuch) at=1n", "Error: no such vector as v(nosuch)."),
    ("meas tran bad fnord v(out)", "no such function"),
    ("meas tran bad deriv v(out) at=2n", "Error: measure  bad failed:"),
    ("print nosuch", "vector nosuch is not available"),
])
def test_real_error_fails_with_the_line_named(line, named):
    """Every Error line but a measurement's missing event fails, even when the log also
    holds a failed measurement and mentions "tran" (the old filter let those pass)."""
    with pytest.raises(ngspice.NgspiceError) as exc:
        ngspice.run(control(GOOD, LATE, line), "realerr", allow_failed_measurements=True)
    assert "deck realerr" in str(exc.value)
    assert named in str(exc.value)


def test_failed_echo_without_its_reason_fails():
    """A measurement echoed as `failed!` counts as "no event" only with its out-of-interval
    line; without it (the reason printed some other way) it fails the run."""
    echo = " meas tran m1 trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1 failed!"
    reason = "Error: measure  m1  targ(TARG) : out of interval"
    assert ngspice.problems(f"{reason}\n{echo}\n") == ([], ["m1"])
    assert ngspice.problems(f"{echo}\n") == ([echo.strip()], [])


def test_failed_transient_fails():
    """A diode switching hard with a 100 ks maximum step (delmin follows it): the
    transient stops with "Timestep too small"; its measurement then finds no event too."""
    deck = """* runner test: transient that cannot finish
V1 in 0 PULSE(0 5 1u 1p 1p 1u 2u)
R1 in out 10
D1 out 0 dmod
C1 out 0 1f
.model dmod d(is=1e-14 cjo=1p)
.control
tran 1n 10u 0 100k
meas tran v2 find v(out) at=2u
.endc
.end
"""
    with pytest.raises(ngspice.NgspiceError, match=r"(?s)deck tstep.*Timestep too small.*simulation\(s\) aborted"):
        ngspice.run(deck, "tstep", allow_failed_measurements=True)


def test_missing_model_library_is_fatal():
    deck = "* runner test: no such library\n.lib nosuch.lib mos_tt\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.NgspiceError, match=r"(?s)exit 1.*Could not find library file nosuch.lib"):
        ngspice.run(deck, "nolib")


def test_hang_guard_reports_a_hang_and_leaves_nothing(tmp_path, monkeypatch):
    """A 10 us transient at 1 fs steps runs for minutes; a 1 s guard must call it a hang,
    never return a result, and remove its temporary run folder."""
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    with pytest.raises(ngspice.NgspiceHang, match=r"ngspice hung on deck longrun: still running after the 1 s"):
        ngspice.run(control(SETTLED, tran="tran 1f 10u 0 1f"), "longrun", hang_guard_s=1)
    assert list(tmp_path.iterdir()) == []


def test_missing_spiceinit_is_named(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match=r"kit file missing: .*ihp-sg13g2/libs.tech/ngspice/.spiceinit"):
        ngspice.run(control(GOOD), "noinit", run_dir=tmp_path / "run")
    assert not (tmp_path / "run").exists()                 # nothing written before the check


def test_missing_kit_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match=rf"kit ihp-sg13g2 not found: no folder {tmp_path}/ihp-sg13g2"):
        ngspice.run(control(GOOD), "nokit")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ngspice.NgspiceError, match=r"PDK=nokit: gamma-tally draws for ihp-sg13g2 only"):
        ngspice.run(control(GOOD), "nokit")


def test_bad_deck_name_is_refused(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match=r"deck name '../x' must be a plain file name"):
        ngspice.run(control(GOOD), "../x", run_dir=tmp_path)


def test_callers_keep_their_error_class(tmp_path):
    bad = control("meas tran bad find v(nosuch) at=1n")
    with pytest.raises(spice.SimError, match="no such vector"):
        spice.run(bad, "char")
    with pytest.raises(funcheck.FuncheckError, match="no such vector"):
        funcheck._run_ngspice(bad, tmp_path)
    with pytest.raises(RuntimeError, match=r"(?s)bench: .*no such vector"):
        bench.run_deck(bad)
    # the characterizer's table path reads a missing edge itself; its other jobs do not
    assert spice.run(control(GOOD, LATE), "char", allow_failed_measurements=True) == \
        {"good": pytest.approx(7.34e-10, rel=0.01)}
    with pytest.raises(spice.SimError, match="late found no event"):
        spice.run(control(GOOD, LATE), "char")
    assert "late" not in bench.run_deck(control(GOOD, LATE), ["late"])
    with pytest.raises(RuntimeError, match="late found no event"):
        bench.run_deck(control(GOOD, LATE))


# ---------------------------------------------------------------- ngspice -v

def fake_ngspice(folder: Path, body: str) -> None:
    exe = folder / "ngspice"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)


def test_version_is_the_banner():
    v = ngspice.version()
    assert "ngspice-45" in v
    assert all("ngspice" in ln.lower() for ln in v.splitlines())


def test_version_hang_is_an_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, f"exec {shutil.which('sleep')} 30")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceHang, match=r"`ngspice -v` hung"):
        ngspice.version(hang_guard_s=0.5)


def test_version_without_banner_is_an_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo hello; exit 0")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match=r"no version banner"):
        ngspice.version()


def test_missing_ngspice_stops_the_hash_gate(tmp_path, monkeypatch):
    """No ngspice: the characterizer's hash is refused, not computed from a placeholder."""
    monkeypatch.setenv("PATH", str(tmp_path))
    manifest._tool_hash.cache_clear()
    try:
        with pytest.raises(spice.SimError, match="ngspice is not on PATH"):
            manifest._tool_hash()
        with pytest.raises(ngspice.NgspiceError, match="ngspice is not on PATH"):
            ngspice.run(control(GOOD), "nongspice")
    finally:
        manifest._tool_hash.cache_clear()
