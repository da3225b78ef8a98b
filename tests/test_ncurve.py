"""Tests of the N-curve extractor.

The inputs in tests/cases/ncurve_*.data are written by the script
tests/cases/ncurve_make_cases.py, in the column format of ngspice's wrdata.
"""

from pathlib import Path

import numpy as np
import pytest

from passram import ncurve

CASES = Path(__file__).resolve().parent / "cases"

# The cubic case is I(V) = k (V - a)(V - b)(V - c) with k = 2e-3 A/V^3,
# a = 0.1 V, b = 0.4 V and c = 1.0 V, swept from -0.1 V in 1.5 mV steps so
# that no crossing falls on a sample.
#
# Crossings and voltage margins
#   A = 0.1 V, B = 0.4 V, C = 1.0 V
#   SVNM = B - A = 0.3 V, WTV = C - B = 0.6 V
#
# Peak currents, where dI/dV = k (3V^2 - 2sV + p) = 0 with
# s = a + b + c = 1.5 and p = ab + bc + ca = 0.54:
#   V = (s -+ sqrt(s^2 - 3p)) / 3 = (1.5 -+ sqrt(0.63)) / 3 = 0.235425, 0.764575 V
#   SINM = k (0.135425)(-0.164575)(-0.764575) = k * 0.0170404 = 34.081 uA
#   WTI  = k (0.664575)(0.364575)(-0.235425) = k * -0.0570406 = -114.081 uA
#
# Integrals. With m the midpoint of a and b, (V - a)(V - b)(V - m) is odd
# about m and integrates to zero, and the integral of (V - a)(V - b) from a
# to b is -(b - a)^3 / 6, so
#   SPNM = k (c - m)(b - a)^3 / 6 = 2e-3 * 0.75 * 0.027 / 6 = 6.75 uW
#   WTP  = -k (m' - a)(c - b)^3 / 6 = -2e-3 * 0.6 * 0.216 / 6 = -43.2 uW
# with m = 0.25 V and m' = (b + c) / 2 = 0.7 V.
#
# The second vector is 50 uA - 100 uA/V * V, which is 40 uA at A.

EXPECTED = {
    "a": 0.1,
    "b": 0.4,
    "c": 1.0,
    "svnm": 0.3,
    "wtv": 0.6,
    "sinm": 34.081e-6,
    "wti": -114.081e-6,
    "spnm": 6.75e-6,
    "wtp": -43.2e-6,
}


def check_cubic(curve):
    # 10 uV on the crossings, 0.1 % on currents and integrals
    for name in ("a", "b", "c", "svnm", "wtv"):
        assert getattr(curve, name) == pytest.approx(EXPECTED[name], abs=1e-5), name
    for name in ("sinm", "wti", "spnm", "wtp"):
        assert getattr(curve, name) == pytest.approx(EXPECTED[name], rel=1e-3), name


def cubic_sweep():
    voltage, vectors = ncurve.read_wrdata(CASES / "ncurve_cubic.data")
    return voltage, vectors[0]


# known answer

def test_cubic_figures():
    check_cubic(ncurve.extract(*cubic_sweep()))


def test_cubic_signs():
    curve = ncurve.extract(*cubic_sweep())
    assert curve.sinm > 0 and curve.spnm > 0
    assert curve.wti < 0 and curve.wtp < 0


def test_read_wrdata_pairs():
    voltage, vectors = ncurve.read_wrdata(CASES / "ncurve_cubic.data")
    assert len(voltage) == 934
    assert len(vectors) == 2
    assert voltage[0] == -0.1
    assert vectors[0][0] == pytest.approx(2e-3 * -0.2 * -0.5 * -1.1)
    assert vectors[1][0] == pytest.approx(60e-6)


# sweep direction

def test_falling_file_same_figures():
    rising = ncurve.extract(*cubic_sweep())
    voltage, vectors = ncurve.read_wrdata(CASES / "ncurve_cubic_falling.data")
    assert voltage[0] > voltage[-1]
    falling = ncurve.extract(voltage, vectors[0])
    check_cubic(falling)
    assert falling == rising


def test_reversed_arrays_same_figures():
    voltage, current = cubic_sweep()
    assert ncurve.extract(voltage[::-1], current[::-1]) == ncurve.extract(voltage, current)


# crossing at the end of a sweep

def test_crossing_on_last_sample():
    voltage, vectors = ncurve.read_wrdata(CASES / "ncurve_end_on_sample.data")
    assert voltage[-1] == 1.0 and vectors[0][-1] == 0.0
    curve = ncurve.extract(voltage, vectors[0])
    check_cubic(curve)
    assert curve.c == 1.0


def test_crossing_on_first_sample_of_falling_sweep():
    voltage, vectors = ncurve.read_wrdata(CASES / "ncurve_end_on_sample.data")
    check_cubic(ncurve.extract(voltage[::-1], vectors[0][::-1]))


def test_crossing_between_last_two_samples():
    voltage, vectors = ncurve.read_wrdata(CASES / "ncurve_end_between.data")
    assert vectors[0][-2] < 0 < vectors[0][-1]
    check_cubic(ncurve.extract(voltage, vectors[0]))


# refused inputs

def test_one_crossing_refused():
    voltage, vectors = ncurve.read_wrdata(CASES / "ncurve_one_crossing.data")
    with pytest.raises(ncurve.CrossingError, match="1 zero crossings"):
        ncurve.extract(voltage, vectors[0])


def test_inverted_current_refused():
    voltage, current = cubic_sweep()
    with pytest.raises(ncurve.CrossingError, match="not the current into the node"):
        ncurve.extract(voltage, -current)


def test_truncated_file_refused():
    with pytest.raises(ncurve.TruncatedFileError, match="cut off"):
        ncurve.read_wrdata(CASES / "ncurve_truncated.data")


def test_truncated_at_line_end_refused():
    # a run cut off between two lines still leaves a curve with too few crossings
    voltage, vectors = ncurve.read_wrdata(CASES / "ncurve_cubic.data")
    with pytest.raises(ncurve.CrossingError):
        ncurve.extract(voltage[:600], vectors[0][:600])


def test_garbled_file_refused():
    with pytest.raises(ncurve.GarbledFileError, match="line 301"):
        ncurve.read_wrdata(CASES / "ncurve_garbled.data")


def test_empty_file_refused(tmp_path):
    path = tmp_path / "empty.data"
    path.write_text("")
    with pytest.raises(ncurve.TruncatedFileError):
        ncurve.read_wrdata(path)


def test_errors_are_value_errors():
    assert issubclass(ncurve.NcurveError, ValueError)
    for error in (ncurve.TruncatedFileError, ncurve.GarbledFileError, ncurve.CrossingError):
        assert issubclass(error, ncurve.NcurveError)


# other wrdata layouts

def test_single_scale_with_names(tmp_path):
    # set wr_singlescale and wr_vecnames: one scale column under a header line
    voltage, current = cubic_sweep()
    lines = [" v-sweep           iin               iread           \n"]
    lines += [f"{v: .10e} {i: .10e} {1e-5: .10e} \n" for v, i in zip(voltage, current)]
    path = tmp_path / "single.data"
    path.write_text("".join(lines))
    scale, vectors = ncurve.read_wrdata(path)
    assert len(vectors) == 2
    check_cubic(ncurve.extract(scale, vectors[0]))


def test_non_monotonic_scale_refused(tmp_path):
    text = (CASES / "ncurve_cubic.data").read_text().splitlines(keepends=True)
    text[10], text[11] = text[11], text[10]
    path = tmp_path / "swapped.data"
    path.write_text("".join(text))
    with pytest.raises(ncurve.GarbledFileError, match="monotonic"):
        ncurve.read_wrdata(path)


# read current and command line

def test_read_current_at_a():
    voltage, vectors = ncurve.read_wrdata(CASES / "ncurve_cubic.data")
    curve = ncurve.extract(voltage, vectors[0])
    assert ncurve.value_at(voltage, vectors[1], curve.a) == pytest.approx(40e-6, rel=1e-4)


def test_command_line_prints_figures(capsys):
    cubic = str(CASES / "ncurve_cubic.data")
    assert ncurve.main(["--read-current", cubic, cubic + ":_q"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("svnm", "sinm", "wtv", "wti", "spnm", "wtp"):
        assert float(printed[name]) == pytest.approx(EXPECTED[name], rel=1e-3), name
        assert printed[name + "_q"] == printed[name]
    assert float(printed["iread"]) == pytest.approx(40e-6, rel=1e-4)


def test_command_line_fails_without_figures(capsys):
    cubic = str(CASES / "ncurve_cubic.data")
    one = str(CASES / "ncurve_one_crossing.data")
    assert ncurve.main([cubic, one + ":_q"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ncurve_one_crossing.data" in captured.err


def test_command_line_reads_signoff_dir(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert ncurve.main(["ncurve_cubic.data"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["svnm"]) == pytest.approx(0.3, abs=1e-5)
