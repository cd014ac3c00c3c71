# ------------------------------------------------------------------------------
# tests/test_rawread.py    binary rawfiles from ngspice and in its format
# ------------------------------------------------------------------------------
import subprocess

import numpy as np
import pytest

from bbpll import settle

KNOWN_DECK = """known source into an RC
v1 a 0 pwl(0 0 1n 1 2n 0.5)
r1 a b 1k
c1 b 0 1p
.tran 10p 3n
.control
set filetype=binary
run
write known.raw v(a) v(b) i(v1)
.endc
.end
"""


def write_raw(path, names, rows, points=None, flags="real"):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_ngspice_run_of_a_known_source(tmp_path):
    (tmp_path / "known.sp").write_text(KNOWN_DECK)
    subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    waves = settle.read_raw_binary(tmp_path / "known.raw")
    assert set(waves) == {"time", "v(a)", "v(b)", "i(v1)"}
    time = waves["time"]
    assert time[0] == 0.0 and time[-1] == pytest.approx(3e-9) and np.all(np.diff(time) > 0)
    assert np.interp([0.5e-9, 1.5e-9, 2.5e-9], time, waves["v(a)"]) == pytest.approx([0.5, 0.75, 0.5], abs=1e-6)
    # the source delivers the resistor's current, so i(v1) flows out of its plus node
    assert waves["i(v1)"] == pytest.approx(-(waves["v(a)"] - waves["v(b)"]) / 1e3, abs=1e-9)
    # RC of 1 ns: b lags a on the ramp by about one time constant
    assert np.interp(1e-9, time, waves["v(b)"]) == pytest.approx(np.exp(-1.0), abs=0.01)


def test_file_in_the_own_format(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "V(Ref)", "i(vdda)"], [[0.0, 0.1, -1e-3], [1e-12, 0.7, -2e-3]])
    waves = settle.read_raw_binary(tmp_path / "a.raw")
    assert waves["time"].tolist() == [0.0, 1e-12]
    assert waves["v(ref)"].tolist() == [0.1, 0.7]
    assert waves["i(vdda)"].tolist() == [-1e-3, -2e-3]


def test_short_garbled_or_missing_file_fails(tmp_path):
    write_raw(tmp_path / "short.raw", ["time", "v(ref)"], [[0.0, 0.1]], points=3)
    (tmp_path / "text.raw").write_text("Title: text only\n")
    write_raw(tmp_path / "complex.raw", ["time", "v(ref)"], [[0.0, 0.1], [1e-12, 0.7]], flags="complex")
    for name in ("short.raw", "text.raw", "complex.raw", "none.raw"):
        with pytest.raises(settle.SettleError):
            settle.read_raw_binary(tmp_path / name)
