"""The read path bench reads real cells: a column of 16 bit cells, two read rows through row
drivers, and every cell started by .ic on nets that exist."""
import re
from pathlib import Path

import pytest

from passram import runlog

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "blocks" / "readpath.sp"
CASES = ROOT / "tests" / "cases"
ROWS = 16
HIGH = "{vdd}"


def elements(text):
    """(name, nodes, model) of every element line ahead of .control, continuation lines joined."""
    lines = []
    for raw in text.split(".control")[0].splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found = []
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0][0] in "*.":
            continue
        nodes = [w.lower() for w in words[1:] if "=" not in w]
        found.append((words[0].lower(), nodes, nodes[-1] if words[0][0] in "xX" else None))
    return found


def initial_conditions(text):
    """node -> value of every .ic, and the nodes set more than once."""
    values, repeated = {}, []
    for line in text.splitlines():
        if line.lower().startswith(".ic"):
            for node, value in re.findall(r"v\(([^)]+)\)\s*=\s*(\S+)", line):
                node = node.lower()
                if node in values:
                    repeated.append(node)
                values[node] = value
    return values, repeated


def problems(text):
    items = elements(text)
    cells = {name: nodes for name, nodes, model in items if model == "bitcell"}
    column = {name: nodes for name, nodes in cells.items() if nodes[:2] == ["bl", "blb"]}
    driven = {nodes[3] for name, nodes, model in items if model == "row_driver"}
    found = []

    if len(column) != ROWS:
        found.append(f"{len(column)} cells on bl/blb, not {ROWS}")
    read = {name: nodes[2] for name, nodes in column.items() if nodes[2] != "0"}
    if len(read) != 2 or len(set(read.values())) != 2:
        found.append(f"read rows {sorted(read.values())}, not two wordlines")
    undriven = sorted(w for w in read.values() if w not in driven)
    if undriven:
        found.append(f"wordlines not driven by a row driver: {undriven}")
    for name, nodes, model in items:
        if name[0] in "vi" and set(nodes[:2]) & (set(read.values()) | {"bl", "blb"}):
            found.append(f"source {name} on {nodes[:2]}")

    values, repeated = initial_conditions(text)
    if repeated:
        found.append(f"set twice: {repeated}")
    known = {f"{name}.{side}" for name in cells for side in ("q", "qb")}
    stray = sorted(set(values) - known)
    if stray:
        found.append(f".ic on nets that no cell has: {stray}")
    for name in cells:
        state = (values.get(f"{name}.q"), values.get(f"{name}.qb"))
        if sorted(state, key=str) != ["0", HIGH]:
            found.append(f"{name} starts at q, qb = {state}")
    held = {values.get(f"{name}.q") for name in read}
    if held != {"0", HIGH}:
        found.append(f"the read rows hold {sorted(held, key=str)}, not 0 and 1")
    return found


def test_the_bench_reads_a_column_of_cells():
    assert problems(DECK.read_text()) == []


def test_the_bench_prints_the_split_of_each_read():
    text = DECK.read_text()
    for figure in ("split_first_mv", "split_second_mv", "split_third_mv", "read_errors"):
        assert re.search(rf'echo "{figure} = \$&{figure}"', text), figure


@pytest.mark.parametrize("case, expected", [
    ("readpath_ic_wrong_name.sp", "no cell has: ['xc0.qq']"),
    ("readpath_ic_no_qb.sp", "xc0 starts at q, qb = ('0', None)"),
    ("readpath_ic_both_low.sp", "xc0 starts at q, qb = ('0', '0')"),
    ("readpath_same_value.sp", "the read rows hold ['{vdd}'], not 0 and 1"),
    ("readpath_current_sink.sp", "source ibl on ['bl', '0']"),
    ("readpath_ideal_wordline.sp", "wordlines not driven by a row driver: ['wl1']"),
    ("readpath_fifteen_cells.sp", "15 cells on bl/blb, not 16"),
])
def test_a_broken_bench_is_refused(case, expected):
    found = problems((CASES / case).read_text())
    assert any(expected in item for item in found), found


def test_the_run_log_check_fails_a_missed_condition():
    assert runlog.main([str(CASES / "readpath_run_tt.log")]) == 0
    assert runlog.main([str(CASES / "readpath_run_tt_ic_wrong.log")]) == 1
    assert "xc0.qq" in "".join(runlog.missed_conditions((CASES / "readpath_run_tt_ic_wrong.log").read_text()))
