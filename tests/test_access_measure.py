"""Tests of benches/access_measure.sp on synthetic node waveforms with known answers.

The waveforms are written by tests/cases/access_make_cases.py. Each case is run in ngspice
with the measurement block that the access, powerup and shortlow benches include.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MEASURE = ROOT / "benches" / "access_measure.sp"
SHORT_MEASURE = ROOT / "benches" / "access_short_measure.sp"
PROBES = ROOT / "benches" / "stimulus" / "probes.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")


def figures(case, tmp_path, stop="54n"):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"access measurement test\n.include {CASES / case}\n.tran 5p {stop}\n"
                    f".include {PROBES}\n.include {MEASURE}\n.include {SHORT_MEASURE}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def test_read0_slowest(tmp_path):
    values = figures("access_read0_worst.sp", tmp_path)
    assert values["access_ns"] == pytest.approx(1.3, abs=0.003)
    assert values["access_read0_ns"] == pytest.approx(1.3, abs=0.003)
    assert values["access_read1_ns"] == pytest.approx(1.1, abs=0.003)
    assert values["split_min_mv"] == pytest.approx(150, abs=1)
    assert values["split_max_mv"] == pytest.approx(250, abs=1)
    assert values["sense_done_ps"] == pytest.approx(180, abs=3)
    assert values["precharge_after_done_ps"] == pytest.approx(300, abs=3)
    assert values["write_margin_ns"] == pytest.approx(0.5, abs=0.003)
    assert values["bitline_swing_mv"] == pytest.approx(450, abs=2)
    assert values["swing_over_split"] == pytest.approx(3.0, abs=0.03)
    assert values["read_errors"] == 0
    assert values["rdone_wloff_ps"] == pytest.approx(170, abs=3)


def test_read1_slowest(tmp_path):
    values = figures("access_read1_worst.sp", tmp_path)
    assert values["access_ns"] == pytest.approx(1.4, abs=0.003)
    assert values["access_read0_ns"] == pytest.approx(1.2, abs=0.003)
    assert values["access_read1_ns"] == pytest.approx(1.4, abs=0.003)
    assert values["split_min_mv"] == pytest.approx(120, abs=1)
    assert values["split_max_mv"] == pytest.approx(260, abs=1)
    assert values["sense_done_ps"] == pytest.approx(200, abs=3)
    assert values["precharge_after_done_ps"] == pytest.approx(250, abs=3)
    assert values["write_margin_ns"] == pytest.approx(0.3, abs=0.003)
    assert values["bitline_swing_mv"] == pytest.approx(500, abs=2)
    assert values["swing_over_split"] == pytest.approx(500 / 120, abs=0.03)
    assert values["read_errors"] == 0
    assert values["rdone_wloff_ps"] == pytest.approx(190, abs=3)


def test_last_crossing_is_taken(tmp_path):
    # read 1 in cycle 1 crosses 90 % at 0.6 ns, dips, and crosses for good at 1.0 ns;
    # the other reads take 0.8 and 0.9 ns, so the first crossing would give 0.9
    values = figures("access_glitch.sp", tmp_path)
    assert values["access_read1_ns"] == pytest.approx(1.0, abs=0.003)
    assert values["access_ns"] == pytest.approx(1.0, abs=0.003)


def test_missing_edge_gives_no_access_figure(tmp_path):
    values = figures("access_no_read0.sp", tmp_path)
    assert "access_ns" not in values
    assert values["read_errors"] == 1


def test_missing_wloff_gives_no_pulse_figure(tmp_path):
    values = figures("access_no_read0.sp", tmp_path)
    assert "rdone_wloff_ps" not in values


def test_short_clock_reads_right(tmp_path):
    values = figures("access_short_clock.sp", tmp_path, stop="86n")
    assert values["short_read_errors"] == 0
    assert values["read_errors"] == 0
    assert values["access_ns"] == pytest.approx(1.2, abs=0.003)


def test_short_clock_read_of_0_left_high(tmp_path):
    values = figures("access_short_clock_read0_wrong.sp", tmp_path, stop="86n")
    assert values["short_read_errors"] == 1
    assert values["read_errors"] == 0


def test_a_run_that_stops_before_the_short_clock_reads_gives_no_figure(tmp_path):
    values = figures("access_short_clock.sp", tmp_path, stop="70n")
    assert "short_read_errors" not in values
    assert values["read_errors"] == 0
