"""Only bit cells and replica cells connect to VDDA, in every netlist and in the leakage bench."""
from pathlib import Path

import pytest

from passram.model import joined_lines

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = sorted((ROOT / "netlist").glob("*.sp"))
CELLS = {"bitcell", "replica_cell"}
DEVICE_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def elements(text):
    """subcircuit -> (ports, [(element, nodes, model)]); the top level is under ''."""
    circuits = {"": ([], [])}
    current = circuits[""]
    for line in joined_lines(text):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = ([w.lower() for w in words[2:] if "=" not in w], [])
            circuits[words[1].lower()] = current
        elif head == ".ends":
            current = circuits[""]
        elif head.startswith("x"):
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            current[1].append((head, nodes[:-1], nodes[-1]))
        elif head[0] in "rcvilmdbeghf" and not head.startswith("."):
            current[1].append((head, [w.lower() for w in words[1:3]], head[0]))
    return circuits


def strays(circuits, name, net, path=""):
    """Every element below subcircuit `name` that touches `net` and is not a cell."""
    found = []
    for element, nodes, model in circuits[name][1]:
        if net not in nodes:
            continue
        where = f"{path}{element}"
        if model in CELLS:
            continue
        if model in circuits and model != "":
            ports = circuits[model][0]
            for position, node in enumerate(nodes):
                if node == net and position < len(ports):
                    found += strays(circuits, model, ports[position], where + ".")
        else:
            found.append(where)
    return found


@pytest.fixture(scope="module")
def netlists():
    circuits = {}
    for path in NETLISTS:
        circuits.update({k: v for k, v in elements(path.read_text()).items() if k})
    # the weak-cell command writes slice_weak at run time, the slice with one cell's devices shifted
    circuits["slice_weak"] = circuits["slice"]
    return circuits


@pytest.mark.parametrize("top", ["passram", "passram_weak", "array", "replica", "slice", "column"])
def test_only_cells_connect_to_vdda(netlists, top):
    assert top in netlists
    assert "vdda" in netlists[top][0]
    assert strays(netlists, top, "vdda") == []


def test_the_leakage_bench_ties_only_cells_to_vdda(netlists):
    bench = elements((ROOT / "benches" / "leakage.sp").read_text())[""]
    circuits = dict(netlists, bench=([], bench[1]))
    # the bench's own VDDA source is the supply itself
    found = [s for s in strays(circuits, "bench", "vdda") if s != "vvdda"]
    assert found == []


def test_the_old_replica_precharge_is_found(netlists):
    replica = netlists["replica"]
    patched = [(e, [("vdda" if n == "rblb" else n) for n in nodes] if e == "xpch" else nodes, m)
               for e, nodes, m in replica[1]]
    circuits = dict(netlists, replica=(replica[0], patched))
    assert strays(circuits, "replica", "vdda") == ["xpch.xpr", "xpch.xeq"]
    assert strays(circuits, "passram", "vdda") == ["xarr.xrep.xpch.xpr", "xarr.xrep.xpch.xeq"]


def test_a_device_on_vdda_is_found():
    text = """.subckt inner A VDDA VSS
XP A A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XC A A A VDDA VSS bitcell
.ends inner
.subckt top VDDA VSS
XI N VDDA VSS inner
R1 VDDA N 1k
.ends top
"""
    circuits = elements(text)
    assert strays(circuits, "top", "vdda") == ["xi.xp", "r1"]
