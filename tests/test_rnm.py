"""Known-answer tests of the real-number model in Icarus: its test mode (held output, comparator, warm-up) and its
normal frames through etavel.rnm (scaling with R.Cf and the buffer's gain, the sign of the echo, garbled input)."""
import subprocess
from pathlib import Path

import pytest

from etavel import rnm, spice

ROOT = Path(__file__).resolve().parent.parent
# a fast, nearly ideal integrator: FU = 1 GHz loses 0.2 % over R.Cf = 88 ns; no trim share (STEP = 0) and no offset
IDEAL = {"NA": 2, "ALO": 0.1, "AHI": 0.4, "CODE": 16, "STEP": 0.0, "VOS": 0.0, "FU": 1e9, "ABUF": 1.0, "RCF": 88e-9}


def test_test_mode(tmp_path):
    image = tmp_path / "tm.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "etv_chan.sv"),
                    str(ROOT / "tests" / "cases" / "etv_chan_testmode_tb.sv")], check=True)
    out = spice.values(subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout)
    assert out["cold_x"] == 1
    # VOS = -12 mV at code 0, STEP = 1 mV: code 20 holds 8 mV (less 0.012 mV that the OTA's finite gain lets leak
    # through R while the six gates are open)
    assert out["held0_mv"] == pytest.approx(-12.0, abs=0.02)
    assert out["held20_mv"] - out["held0_mv"] == pytest.approx(20.0, abs=0.01)
    assert (out["a12"], out["a13"], out["b11"], out["b12"]) == (0, 1, 1, 0)
    # after 30 refreshes the common mode is within 1 mV of the buffer's level (VOB = 0.54 V)
    assert out["cm_mv"] == pytest.approx(540.0, abs=1.0)


def test_frames_scale_with_rcf_and_buffer(tmp_path):
    base = rnm.frames(IDEAL, tmp_path / "a")
    assert [a for a, _ in base] == pytest.approx([0.1, 0.4])
    # echoes integrate with SGN high: a positive held output that grows with the amplitude
    assert 0 < base[0][1] < base[1][1]
    half = rnm.frames({**IDEAL, "RCF": 2 * 88e-9}, tmp_path / "b")
    assert half[1][1] == pytest.approx(base[1][1] / 2, rel=3e-3)
    double = rnm.frames({**IDEAL, "ABUF": 2.0, "VOCM": 1.2}, tmp_path / "c")
    assert double[1][1] == pytest.approx(2 * base[1][1], rel=1e-6)


def test_frames_refuse_garbled_parameters(tmp_path):
    with pytest.raises(rnm.ModelError):
        rnm.frames({**IDEAL, "GR": float("nan")}, tmp_path)
    with pytest.raises(rnm.ModelError):
        rnm.frames({**IDEAL, "NOSUCH": 1.0}, tmp_path)
    # a zero n.UT makes the soft maximum 0/0: no finite held output
    with pytest.raises(rnm.ModelError):
        rnm.frames({**IDEAL, "NA": 1, "NUT": 0.0}, tmp_path)


def test_background_subtracts(tmp_path):
    # background gates integrate with SGN low: a background lowers the held output by what it would hold alone
    # (the integrator is linear and IDEAL has no offset), and an equal background cancels the echo
    one = {**IDEAL, "NA": 1, "NG": 2}
    echo = rnm.frames({**one, "ALO": 0.3, "AHI": 0.3}, tmp_path / "e")[0][1]
    back = rnm.frames({**one, "ALO": 0.2, "AHI": 0.2}, tmp_path / "b")[0][1]
    over = rnm.frames({**one, "ALO": 0.3, "AHI": 0.3, "AB": 0.2}, tmp_path / "o")[0][1]
    equal = rnm.frames({**one, "ALO": 0.3, "AHI": 0.3, "AB": 0.3}, tmp_path / "q")[0][1]
    assert 0 < over < echo
    assert over == pytest.approx(echo - back, rel=0.01)
    assert abs(equal) < 0.002 * echo
