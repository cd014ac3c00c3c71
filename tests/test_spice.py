# ------------------------------------------------------------------------------
# tests/test_spice.py    ngspice run checks on known logs and tiny decks
# ------------------------------------------------------------------------------
import os

import pytest

from bbpll import spice

DECK = "tiny deck\nr1 a 0 1k\n.end\n"
TSTOP = 1e-9


def script_ngspice(tmp_path, monkeypatch, body):
    """An ngspice on PATH that runs the given shell lines."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def fake_ngspice(tmp_path, monkeypatch, log, code=0):
    """An ngspice on PATH that prints log and exits with code."""
    script_ngspice(tmp_path, monkeypatch, f"cat <<'LOG'\n{log}\nLOG\nexit {code}")


def test_clean_log_gives_its_measures(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "t_end               =  9.995000e-10\nswing = 0.65")
    result = spice.run(DECK, tmp_path / "run", "clean", tstop=TSTOP)
    assert result["values"] == {"t_end": pytest.approx(9.995e-10), "swing": pytest.approx(0.65)}
    assert (tmp_path / "run" / "clean.log").is_file()


def test_error_line_fails_with_exit_zero(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Error: unknown subckt: xdco\nt_end = 9.995e-10")
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        spice.run(DECK, tmp_path / "run", "error", tstop=TSTOP)


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "t_end = 9.995e-10", code=1)
    with pytest.raises(spice.SimulationError, match="exit 1"):
        spice.run(DECK, tmp_path / "run", "exit", tstop=TSTOP)


def test_failed_measure_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, " .meas tran t_cross when v(b)=2 rise=1 failed!\nt_end = 9.995e-10")
    with pytest.raises(spice.SimulationError, match="t_cross"):
        spice.run(DECK, tmp_path / "run", "measure", tstop=TSTOP)


def test_short_transient_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "t_end = 4.0e-10")
    with pytest.raises(spice.SimulationError, match="stopped short"):
        spice.run(DECK, tmp_path / "run", "short", tstop=TSTOP)


def test_transient_without_end_measure_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "swing = 0.65")
    with pytest.raises(spice.SimulationError, match="stopped short"):
        spice.run(DECK, tmp_path / "run", "no_end", tstop=TSTOP)


def test_abort_that_exits_zero_fails(tmp_path, monkeypatch):
    log = ("doAnalyses: TRAN:  Timestep too small; time = 4.12e-10, timestep = 1.25e-22: "
           "trouble with node \"xdco.n1\"\n\ntran simulation(s) aborted")
    fake_ngspice(tmp_path, monkeypatch, log)
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.run(DECK, tmp_path / "run", "abort", tstop=TSTOP)


# ==============================================================================
# Real ngspice on tiny decks
# ==============================================================================

RC = """rc {name}
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.tran 10p {stop}
.meas tran t_end find time at={end}
{extra}
.end
"""


def test_run_past_its_minutes_fails(tmp_path, monkeypatch):
    script_ngspice(tmp_path, monkeypatch, "exec sleep 30")
    with pytest.raises(spice.SimulationError, match="ran past"):
        spice.run(DECK, tmp_path / "run", "slow", tstop=TSTOP, minutes=0.01)


def test_cpu_is_the_run_own(tmp_path, monkeypatch):
    """A busy child that ends during the run must not add its CPU time to the run's."""
    import subprocess
    import threading

    script_ngspice(tmp_path, monkeypatch, "sleep 2.5\necho 't_end = 9.995e-10'")
    spent = {}

    # The fork of a large test process is charged to the child, up to a
    # few tenths of a second under load, so the busy child spends a second.
    def busy():
        before = os.times()
        subprocess.run(["python3", "-c", "import time\nend = time.process_time() + 1.0\n"
                        "while time.process_time() < end: pass"])
        after = os.times()
        spent["cpu"] = (after.children_user + after.children_system
                        - before.children_user - before.children_system)

    worker = threading.Thread(target=busy)
    worker.start()
    result = spice.run(DECK, tmp_path / "run", "quiet", tstop=TSTOP)
    worker.join()
    assert spent["cpu"] > 0.9
    assert result["cpu_s"] < 0.5


def test_real_failed_measure(tmp_path):
    deck = RC.format(name="measure", stop="1n", end="0.9995n", extra=".meas tran t_cross when v(b)=2 rise=1")
    with pytest.raises(spice.SimulationError, match="t_cross"):
        spice.run(deck, tmp_path, "measure", tstop=TSTOP)


def test_real_short_transient(tmp_path):
    deck = RC.format(name="short", stop="0.5n", end="0.49975n", extra=".meas tran vb find v(b) at=0.4n")
    with pytest.raises(spice.SimulationError, match="stopped short"):
        spice.run(deck, tmp_path, "short", tstop=TSTOP)


def test_real_clean_run(tmp_path):
    deck = RC.format(name="clean", stop="1n", end="0.9995n", extra=".meas tran vb find v(b) at=1n")
    result = spice.run(deck, tmp_path, "clean", tstop=TSTOP)
    assert result["values"]["vb"] == pytest.approx(0.3679, abs=0.005)


def test_device_count_skips_control_blocks():
    deck = "\n".join([
        "* two devices and a noise command",
        "n1 d g 0 0 nmos_rvt nfin=2",
        "m2 d g 0 0 nmos_rvt nfin=2",
        ".control",
        "noise v(d) vin dec 10 1k 1g",
        "meas ac x find v(d) at=1k",
        ".endc",
        ".end",
    ])
    assert spice.device_count(deck) == 2


def test_device_count_counts_devices_after_a_control_block():
    deck = "\n".join([".control", "run", ".endc", "n1 d g 0 0 nmos_rvt nfin=2", ".end"])
    assert spice.device_count(deck) == 1
