"""Tests of layout/rules.py on small layouts built in memory."""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

# A missing klayout.db must fail this file, never skip it.
import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

# 1 nm grid plus the 256-gon's shortfall
TOLERANCE = 0.003


class Drawing:
    def __init__(self, top="slice"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def tie(self, x1, y1, x2, y2, contact=True):
        self.box(rules.ACTIV, x1, y1, x2, y2)
        self.box(rules.PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        if contact:
            x, y = (x1 + x2) / 2, (y1 + y2) / 2
            self.box(rules.CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def nplus(self, x1, y1, x2, y2):
        self.box(rules.ACTIV, x1, y1, x2, y2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def distance(drawing):
    return rules.lu_b_distance(drawing.layout, drawing.cell)[0]


def wide(drawing):
    return rules.wide_space(drawing.layout, drawing.cell)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


# LU.b

def test_strip_from_5_to_30_um_fails_although_it_touches_the_grown_tie():
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    drawing.nplus(5, 0.25, 30, 0.75)

    assert distance(drawing) == pytest.approx(30.0, abs=TOLERANCE)

    # the kit's own form (N+ not interacting with ties grown by 20 um) passes this strip
    nplus, ties = rules.nplus_and_ties(drawing.layout, drawing.cell)
    assert nplus.not_interacting(rules.grown(ties, 20000)).is_empty()


@pytest.mark.parametrize("gap, expected", [(44, 22.0), (36, 18.0)])
def test_strip_between_two_ties(gap, expected):
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    drawing.tie(gap, 0, gap + 1, 1)
    drawing.nplus(1, 0.25, gap - 1, 0.75)

    # every vertex of the strip lies 1 um from a tie; the farthest point is its middle
    assert distance(drawing) == pytest.approx(expected, abs=TOLERANCE)
    assert (distance(drawing) > rules.LU_B_UM) == (gap == 44)


@pytest.mark.parametrize("far_edge", [15, 25])
def test_nplus_at_a_distance(far_edge):
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    drawing.nplus(far_edge - 0.5, 0.25, far_edge, 0.75)

    assert distance(drawing) == pytest.approx(far_edge, abs=TOLERANCE)


@pytest.mark.parametrize("sign", [1, -1])
def test_diagonal_distance_is_euclidean(sign):
    drawing = Drawing()
    drawing.tie(-0.5, -0.5, 0.5, 0.5)
    drawing.nplus(sign * 12.5, sign * 12.5, sign * 13, sign * 13)

    assert distance(drawing) == pytest.approx(math.hypot(12.5, 12.5), abs=TOLERANCE)


def test_nplus_in_nwell_and_uncontacted_pplus_are_ignored():
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    drawing.tie(15, 0, 16, 1, contact=False)
    drawing.nplus(9, 0.25, 10, 0.75)
    drawing.nplus(60, 0.25, 61, 0.75)
    drawing.box(rules.NWELL, 59, -1, 62, 2)

    assert distance(drawing) == pytest.approx(10.0, abs=TOLERANCE)


def test_contacted_pplus_in_nwell_is_no_tie():
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    drawing.tie(11, 0, 12, 1)
    drawing.box(rules.NWELL, 10, -1, 13, 2)
    drawing.nplus(9, 0.25, 10, 0.75)

    assert distance(drawing) == pytest.approx(10.0, abs=TOLERANCE)


def test_no_nplus_cannot_be_measured():
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    with pytest.raises(rules.RuleError, match="no N\\+"):
        distance(drawing)


def test_no_tie_cannot_be_measured():
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1, contact=False)
    drawing.nplus(5, 0, 6, 1)
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        distance(drawing)


# wide-line spacing

METAL1 = (8, 0)
METAL2_TO_5 = [(10, 0), (30, 0), (50, 0), (67, 0)]
TOPMETAL2 = (134, 0)

# (layer, wide line's width, neighbour's width, run threshold, rule, rule of a shorter run or None)
CASES = (
    [(METAL1, 0.4, 0.2, 1.0, 0.22, None), (METAL1, 12.0, 0.2, 10.0, 0.6, 0.22)]
    + [(layer, 0.5, 0.2, 1.0, 0.24, None) for layer in METAL2_TO_5]
    + [(layer, 12.0, 0.2, 10.0, 0.6, 0.24) for layer in METAL2_TO_5]
    + [(TOPMETAL2, 6.0, 2.0, 50.0, 5.0, None)]
)


def case_id(case):
    layer, width, _, run, rule, _ = case
    return f"{layer[0]}-w{width}-run{run}-rule{rule}"


def pair(layer, width, neighbour, run, space, side, wide_first):
    """A wide line at the origin and a neighbour run long on the given side, in the given order."""
    length = run + 4
    line = (0, 0, width, length)
    start = (length - run) / 2
    beside = {
        "right": (width + space, start, width + space + neighbour, start + run),
        "left": (-space - neighbour, start, -space, start + run),
    }[side]
    drawing = Drawing()
    shapes = [line, beside] if wide_first else [beside, line]
    for shape in shapes:
        drawing.box(layer, *shape)
    return drawing


def turned(drawing):
    """The same drawing turned by 90 degrees, so that the neighbour lies above or below."""
    other = Drawing()
    turn = db.Trans(db.Trans.R90)
    for index in drawing.layout.layer_indexes():
        info = drawing.layout.get_info(index)
        for shape in drawing.cell.shapes(index).each():
            other.cell.shapes(other.layout.layer(info)).insert(shape.polygon.transformed(turn))
    return other


@pytest.mark.parametrize("case", CASES, ids=case_id)
@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("wide_first", [True, False], ids=["wide_first", "neighbour_first"])
@pytest.mark.parametrize("turn", [False, True], ids=["side_by_side", "stacked"])
@pytest.mark.parametrize("offset", [-0.01, 0.01], ids=["inside", "outside"])
def test_space_beside_a_wide_line_over_a_long_run(case, side, wide_first, turn, offset):
    layer, width, neighbour, run, rule, _ = case
    drawing = pair(layer, width, neighbour, run + 0.2, rule + offset, side, wide_first)
    if turn:
        drawing = turned(drawing)

    violations, margin, notes = wide(drawing)

    assert violations == (1 if offset < 0 else 0)
    assert len(notes) == violations
    assert margin == pytest.approx(offset, abs=1e-6)


@pytest.mark.parametrize("case", CASES, ids=case_id)
@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("wide_first", [True, False], ids=["wide_first", "neighbour_first"])
def test_space_beside_a_wide_line_over_a_short_run(case, side, wide_first):
    layer, width, neighbour, run, rule, shorter = case
    space = rule - 0.01
    drawing = pair(layer, width, neighbour, run - 0.2, space, side, wide_first)

    violations, margin, _ = wide(drawing)

    assert violations == 0
    if shorter is None:
        assert margin is None
    else:
        assert margin == pytest.approx(space - shorter, abs=1e-6)


@pytest.mark.parametrize("width, found", [(0.3, False), (0.31, True)])
def test_metal1_width_threshold(width, found):
    drawing = pair(METAL1, width, 0.2, 1.2, 0.21, "right", True)

    violations, margin, _ = wide(drawing)

    assert violations == int(found)
    assert (margin is not None) == found


def test_run_beside_the_wide_part_only():
    # a line 0.5 um wide for 5 um and 0.2 um wide after it, with its right edge straight
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 0.5, 5)
    drawing.box(METAL1, 0.3, 5, 0.5, 10)
    drawing.box(METAL1, 0.71, 4.4, 0.91, 5.6)

    violations, margin, _ = wide(drawing)

    assert violations == 0
    assert margin is None


def test_two_wide_lines_count_once():
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 0.5, 5)
    drawing.box(METAL1, 0.71, 0, 1.21, 5)

    violations, margin, _ = wide(drawing)

    assert violations == 1
    assert margin == pytest.approx(-0.01, abs=1e-6)


def test_neighbours_on_both_sides_count_twice():
    drawing = Drawing()
    drawing.box(METAL2_TO_5[0], 0, 0, 0.5, 5)
    drawing.box(METAL2_TO_5[0], 0.73, 1, 0.93, 3)
    drawing.box(METAL2_TO_5[0], -0.43, 1, -0.23, 3)

    violations, margin, _ = wide(drawing)

    assert violations == 2
    assert margin == pytest.approx(-0.01, abs=1e-6)


def test_notch_of_one_polygon_counts():
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 0.5, 5)
    drawing.box(METAL1, 0, 5, 0.91, 5.2)
    drawing.box(METAL1, 0.71, 2, 0.91, 5.2)

    violations, margin, _ = wide(drawing)

    assert violations == 1
    assert margin == pytest.approx(-0.01, abs=1e-6)


def test_margin_is_the_smallest_over_layers():
    drawing = pair(METAL1, 0.4, 0.2, 1.2, 0.30, "right", True)
    drawing.box(TOPMETAL2, 0, 0, 6, 60)
    drawing.box(TOPMETAL2, 11.5, 4, 13.5, 56)

    violations, margin, _ = wide(drawing)

    assert violations == 0
    assert margin == pytest.approx(0.08, abs=1e-6)


# the command

def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)


def good_slice():
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    drawing.nplus(2, 0.25, 14, 0.75)
    drawing.box(METAL1, 0, 2, 0.5, 6)
    drawing.box(METAL1, 0.73, 3, 0.93, 5)
    return drawing


def test_command_prints_the_figures(tmp_path):
    path = good_slice().write(tmp_path / "slice.gds")

    done = run_script(path, "slice")

    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx(
        {"lu_b_distance_um": 14.0, "wide_space_violations": 0, "wide_space_margin_um": 0.01}, abs=TOLERANCE)


def test_command_reports_the_place_of_a_violation(tmp_path):
    drawing = good_slice()
    drawing.nplus(23, 0.25, 25, 0.75)
    drawing.box(METAL1, -0.41, 3, -0.21, 5)
    path = drawing.write(tmp_path / "slice.gds")

    done = run_script(path, "slice")

    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["lu_b_distance_um"] == pytest.approx(25.0, abs=TOLERANCE)
    assert figures(done.stdout)["wide_space_violations"] == 1
    assert "LU.b" in done.stderr and "Metal1: space 0.210 um" in done.stderr


def test_command_without_wide_neighbours_prints_no_margin(tmp_path):
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    drawing.nplus(2, 0.25, 3, 0.75)
    path = drawing.write(tmp_path / "slice.gds")

    done = run_script(path, "slice")

    assert done.returncode == 0, done.stderr
    assert set(figures(done.stdout)) == {"lu_b_distance_um", "wide_space_violations"}


def failed(done):
    return done.returncode != 0 and not figures(done.stdout) and done.stderr.startswith("rules: ")


def test_missing_file_fails(tmp_path):
    done = run_script(tmp_path / "absent.gds", "slice")
    assert failed(done)
    assert "no such file" in done.stderr


def test_missing_top_cell_fails(tmp_path):
    path = good_slice().write(tmp_path / "slice.gds")
    done = run_script(path, "column")
    assert failed(done)
    assert "no cell column" in done.stderr


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x02\x58\xff\xff\xff\xff\x00\x01"],
                         ids=["empty", "text", "cut_short"])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "slice.gds"
    path.write_bytes(content)
    done = run_script(path, "slice")
    assert failed(done)


def test_truncated_gds_fails(tmp_path):
    whole = good_slice().write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "slice.gds"
    path.write_bytes(whole[: len(whole) // 2])
    done = run_script(path, "slice")
    assert failed(done)


def test_other_stream_format_fails(tmp_path):
    path = good_slice().write(tmp_path / "slice.oas").rename(tmp_path / "slice.gds")
    done = run_script(path, "slice")
    assert failed(done)
    assert "not a GDSII stream" in done.stderr


def test_layout_without_tie_fails(tmp_path):
    drawing = Drawing()
    drawing.nplus(2, 0.25, 14, 0.75)
    done = run_script(drawing.write(tmp_path / "slice.gds"), "slice")
    assert failed(done)


def test_layout_without_nplus_fails(tmp_path):
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    done = run_script(drawing.write(tmp_path / "slice.gds"), "slice")
    assert failed(done)


def test_netlist_of_the_top_cell_is_accepted(tmp_path):
    path = good_slice().write(tmp_path / "slice.gds")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT slice BL BLB VDD VSS\n.ends\n")

    done = run_script(path, "slice", "--netlist", netlist)

    assert done.returncode == 0, done.stderr
    assert "lu_b_distance_um" in figures(done.stdout)


@pytest.mark.parametrize("text", [None, ".subckt column BL BLB VDD VSS\n.ends\n"], ids=["missing", "other_cell"])
def test_netlist_without_the_top_cell_fails(tmp_path, text):
    path = good_slice().write(tmp_path / "slice.gds")
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)

    assert failed(run_script(path, "slice", "--netlist", netlist))
