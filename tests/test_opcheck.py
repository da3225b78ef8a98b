"""Tests of the operating-point comparison: the cut deck, the first point of a raw file and the verdict."""
import copy
from pathlib import Path

import pytest

from passram import opcheck

ROOT = Path(__file__).resolve().parents[1]
# the first two points of an ASCII raw file as ngspice writes it, with an inner node and a current
START = """Title: passram opcheck case
Plotname: Transient Analysis
Flags: real
No. Variables: 6
No. Points: 2
Variables:
	0	time	time
	1	v(clk)	voltage
	2	v(xmac.xctl.acc)	voltage
	3	v(xmac.xctl.we_s)	voltage
	4	v(n.xmac.xctl.xm1.nsg13_lv_nmos#noi)	voltage
	5	i(vvdd)	current
Values:
 0	0.000000000000000e+00
	5.024610000000000e-09
	1.000000000000000e-07
	1.199980000000000e+00
	3.000000000000000e-01
	-1.000000000000000e-06

 1	1.000000000000000e-12
	5.100000000000000e-09
	2.000000000000000e-07
	1.199970000000000e+00
	3.100000000000000e-01
	-1.100000000000000e-06

"""


@pytest.fixture
def case(tmp_path):
    path = tmp_path / "start.raw"
    path.write_text(START)
    return path
NEW = ".options method=gear reltol=2e-3 rshunt=1e9 gminsteps=0 itl1=500 itl4=100 noopiter"


def test_first_point_skips_inner_nodes_and_currents(case):
    nodes = opcheck.first_point(case)
    assert nodes == {"clk": pytest.approx(5.02461e-9), "xmac.xctl.acc": pytest.approx(1e-7),
                     "xmac.xctl.we_s": pytest.approx(1.19998)}


def test_a_garbled_raw_file_is_refused(tmp_path):
    broken = tmp_path / "broken.raw"
    broken.write_text(START.split("Values:")[0])
    with pytest.raises(opcheck.OpCheckError):
        opcheck.first_point(broken)
    broken.write_text("\n".join(START.splitlines()[:15]) + "\n")
    with pytest.raises(opcheck.OpCheckError):
        opcheck.first_point(broken)


def test_cut_deck_keeps_the_circuit_and_swaps_the_options():
    for name in ("macro_state", "access", "power"):
        deck = opcheck.deck_text(name, "/run/header.spice", "/run/cells.spice")
        cut = opcheck.cut(deck, NEW)
        lines = cut.splitlines()
        assert opcheck.options_line(cut) == NEW
        assert [line for line in lines if line.startswith(".tran")] == [opcheck.CUT]
        assert lines.count(".control") == 1 and "write start.raw" in lines and lines[-1] == ".end"
        assert "$ROOT" not in cut and "_measure.sp" not in cut and "netlist/slice.sp" not in cut
        assert ".include /run/cells.spice" in lines
        assert sum(line.startswith(".ic") for line in lines) == sum(line.startswith(".ic") for line in deck.splitlines())


def test_conditions_follow_the_includes():
    deck = opcheck.deck_text("macro_state", "/run/header.spice", "/run/cells.spice")
    held = opcheck.conditions(deck, 1.08)
    # 256 cells with two nodes each, the access flop and the WE latch
    assert len(held) == 514
    assert held["xmac.xctl.acc"] == 0 and held["xmac.xctl.we_s"] == 1.08


def result(**changes):
    base = {"exit": 0, "fallback": False, "missed": 0, "cpu_s": 40.0, "held_worst_v": 0.0,
            "nodes": {"clk": 0.0, "xmac.xctl.m2_0": 0.8774, "n.x#noi": 0.3}}
    base.update(changes)
    return base


def test_verdict_holds_one_millivolt_on_every_node():
    reference = result()
    near = result(nodes={"clk": 0.0, "xmac.xctl.m2_0": 0.8779, "n.x#noi": 0.9})
    far = result(nodes={"clk": 0.0, "xmac.xctl.m2_0": 0.8794, "n.x#noi": 0.3})
    assert opcheck.verdict(reference, near)
    assert opcheck.compare(reference, far) == (pytest.approx(2e-3), "xmac.xctl.m2_0")
    assert not opcheck.verdict(reference, far)


@pytest.mark.parametrize("change", [{"exit": 1}, {"fallback": True}, {"missed": 2}, {"held_worst_v": 5e-3}])
def test_verdict_fails_a_run_that_did_not_start_idle(change):
    assert not opcheck.verdict(result(), result(**change))


def test_runs_of_other_nodes_are_not_compared():
    other = copy.deepcopy(result())
    other["nodes"]["extra"] = 0.0
    with pytest.raises(opcheck.OpCheckError):
        opcheck.compare(result(), other)
