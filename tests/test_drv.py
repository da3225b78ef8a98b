"""Tests of the DRV reader.

The inputs in tests/cases/drv/ are written by tests/cases/drv/make_cases.py in the
format of ngspice's wrdata with wr_singlescale and wr_vecnames.
"""

import csv
from pathlib import Path

import pytest

from passram import drv

CASES = Path(__file__).resolve().parent / "cases" / "drv"

# VDDA falls from 400 to 20 mV in 10 mV steps. A state's DRV is the midpoint
# of the last level held and the first level lost:
#   cell 0  loses 1 at 150 mV and 0 at 80 mV    DRV1 155  DRV0  85  DRV 155
#   cell 1  keeps 1, loses 0 at 200 mV          DRV1 -    DRV0 205  DRV 205
#   cell 2  keeps both                          DRV1 -    DRV0 -    DRV  20 (floor)
#   cell 3  loses 1 at 120 mV and 0 at 170 mV   DRV1 125  DRV0 175  DRV 175
# mean (155 + 205 + 20 + 175) / 4 = 138.75 mV
# sigma sqrt((16.25^2 + 66.25^2 + 118.75^2 + 36.25^2) / 3) = sqrt(20068.75 / 3) = 81.790 mV
# DRV1 mean over cells 0 and 3 = 140 mV, DRV0 mean over cells 0, 1 and 3 = 155 mV
EXPECTED = {
    "worst_mv": 205.0,
    "worst_cell": 1,
    "mean_mv": 138.75,
    "sigma_mv": 81.790,
    "unswitched_cells": 1,
    "cells": 4,
    "drv1_switched": 2,
    "drv1_mean_mv": 140.0,
    "drv0_switched": 3,
    "drv0_mean_mv": 155.0,
}


def run(tmp_path, state1="state1.data", state0="state0.data", cells=4):
    for name in (state1, state0):
        (tmp_path / name).write_bytes((CASES / name).read_bytes())
    return drv.main(["--cells", str(cells), "--dir", str(tmp_path), state1, state0])


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def check(figures, expected):
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_known_switching_points(tmp_path, capsys):
    assert run(tmp_path) == 0
    check(printed(capsys), EXPECTED)


def test_cells_file(tmp_path, capsys):
    assert run(tmp_path) == 0
    with open(tmp_path / "drv_cells.csv") as stream:
        rows = list(csv.reader(stream))
    assert rows == [
        ["index", "drv1_mv", "drv0_mv", "drv_mv"],
        ["0", "155.00", "85.00", "155.00"],
        ["1", "", "205.00", "205.00"],
        ["2", "", "", ""],
        ["3", "125.00", "175.00", "175.00"],
    ]


def test_unswitched_cell_is_reported(tmp_path, capsys):
    assert run(tmp_path) == 0
    out = capsys.readouterr().out
    assert "unswitched_cells = 1" in out
    assert "cell 2 kept both states down to 20.0 mV" in out


def test_rising_file_gives_the_same_figures(tmp_path, capsys):
    assert run(tmp_path, state1="state1_rising.data") == 0
    check(printed(capsys), EXPECTED)


def test_worst_cell_in_both_orders(tmp_path, capsys):
    # cells 0 and 1 exchanged: the same worst DRV, now at index 0
    assert run(tmp_path, "state1_swapped.data", "state0_swapped.data") == 0
    check(printed(capsys), dict(EXPECTED, worst_cell=0))


def test_cell_drv_is_the_larger_state_in_both_orders():
    state1 = drv.read_sweep(CASES / "state1.data", 4)
    state0 = drv.read_sweep(CASES / "state0.data", 4)
    cells = drv.cell_figures(state1, state0)
    # cell 0 is set by its 1, cell 3 by its 0
    assert cells[0].drv(0.02) == pytest.approx(0.155)
    assert cells[3].drv(0.02) == pytest.approx(0.175)


@pytest.mark.parametrize("state1, cells", [
    ("state1_truncated.data", 4),
    ("state1_garbled.data", 4),
    ("state1_three_cells.data", 4),
    ("state1_wrong_start.data", 4),
    ("state1.data", 256),
])
def test_bad_input_fails(tmp_path, capsys, state1, cells):
    assert run(tmp_path, state1=state1, cells=cells) == 1
    assert "drv:" in capsys.readouterr().err
    assert not (tmp_path / "drv_cells.csv").exists()


def test_missing_file_fails(tmp_path, capsys):
    (tmp_path / "state1.data").write_bytes((CASES / "state1.data").read_bytes())
    assert drv.main(["--cells", "4", "--dir", str(tmp_path), "state1.data", "state0.data"]) == 1


def test_states_swept_to_different_levels_fail(tmp_path, capsys):
    # the state 0 ramp stops one level early
    lines = (CASES / "state0.data").read_text().splitlines(keepends=True)
    (tmp_path / "state0_short.data").write_text("".join(lines[:-1]))
    (tmp_path / "state1.data").write_bytes((CASES / "state1.data").read_bytes())
    assert drv.main(["--cells", "4", "--dir", str(tmp_path), "state1.data", "state0_short.data"]) == 1
    assert "different VDDA levels" in capsys.readouterr().err
