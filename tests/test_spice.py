"""Known-answer tests of the ngspice output readers."""
import pytest

from etavel import spice

LOG = """
Circuit: * a deck
vout                =  2.012345e-01 from=  6.189700e-06 to=  6.209700e-06
vout_mv = 201.2345
v(rect1) = 3.8950220086e-01
Error: measure  late  when(WHEN) : out of interval
"""


def test_values_read_meas_and_echo_lines():
    found = spice.values(LOG)
    assert found["vout"] == pytest.approx(0.2012345)
    assert found["vout_mv"] == pytest.approx(201.2345)
    assert found["v(rect1)"] == pytest.approx(0.3895022)


def test_errors_are_found():
    assert any("out of interval" in line for line in spice.errors(LOG))
    assert spice.errors("vout_mv = 1\n") == []


def test_need_fails_on_missing_or_nan():
    with pytest.raises(spice.SpiceError):
        spice.need({"a": 1.0}, "b")
    with pytest.raises(spice.SpiceError):
        spice.need({"a": float("nan")}, "a")
    assert spice.need({"a": 1.0, "b": -2.0}, "b", "a") == [-2.0, 1.0]


def test_table_checks_widths(tmp_path):
    good = tmp_path / "good"
    good.write_text(" 1 2 1 3\n 2 4 2 5\n")
    assert spice.table(good, 4) == [[1, 2, 1, 3], [2, 4, 2, 5]]
    bad = tmp_path / "bad"
    bad.write_text(" 1 2 1 3\n 2 4 2\n")
    with pytest.raises(spice.SpiceError):
        spice.table(bad, 4)
    with pytest.raises(spice.SpiceError):
        spice.table(tmp_path / "missing", 4)
    text = tmp_path / "text"
    text.write_text(" 1 x 1 3\n")
    with pytest.raises(spice.SpiceError):
        spice.table(text, 4)
