"""Every .ic, save and probe name of the whole-macro benches reaches a net of the netlists."""
import re
from pathlib import Path

import pytest

from passram import runlog
from passram.nets import PROBED_CELL, cell_net

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = sorted((ROOT / "netlist").glob("*.sp"))
DRAWN = {"slice"}
DEVICE_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def read_subcircuits(paths):
    """name -> (ports, {instance: subcircuit}, nets) for every .subckt in the files."""
    circuits = {}
    for path in paths:
        lines = []
        for raw in path.read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                current = (ports, {}, set(p.lower() for p in ports))
                circuits[words[1].lower()] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                add_element(current, words)
    return circuits


def add_element(circuit, words):
    _, instances, nets = circuit
    name = words[0].lower()
    if name.startswith("x"):
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop().lower()
        if model not in DEVICE_MODELS:
            instances[name] = model
        nets.update(n.lower() for n in nodes)
    elif name[0] in "crvil":
        nets.update(w.lower() for w in words[1:3])


def resolve(circuits, top, path, drawn=DRAWN):
    """True when the dotted path names a net below top; inside a drawn leaf the extracted
    netlist is flat, so instance/net is written instance_net there."""
    parts = path.lower().split(".")
    circuit = circuits[top]
    for k, part in enumerate(parts[:-1]):
        if part not in circuit[1]:
            return False
        name = circuit[1][part]
        circuit = circuits[name]
        if name in drawn:
            return k == len(parts) - 2 and resolve_flat(circuits, circuit, parts[-1])
    return parts[-1] in circuit[2]


def resolve_flat(circuits, circuit, net):
    if net in circuit[2]:
        return True
    instance, _, inner = net.partition("_")
    if instance not in circuit[1] or not inner:
        return False
    return inner in circuits[circuit[1][instance]][2]


@pytest.fixture(scope="module")
def circuits():
    found = read_subcircuits(NETLISTS + [ROOT / "benches" / "weak_cell.sp"])
    # the benches' top level: the macro, its pins and the clock's ideal source from benches/stimulus.py
    pins = {"q0", "q1", "q2", "q3", "vdd", "clk", "clk_drv"}
    found["bench"] = ([], {"xmac": "passram"}, pins)
    found["bench_weak"] = ([], {"xmac": "passram_weak"}, pins)
    return found


def names_in(path, pattern=r"v\(([^)]+)\)"):
    text = path.read_text()
    return sorted(set(n for n in re.findall(pattern, text) if not n.startswith("$")))


@pytest.mark.parametrize("deck", ["stimulus/macro_state.sp", "stimulus/access_state.sp", "access_measure.sp",
                                  "powerup.sp", "macro.sp", "power.sp"])
def test_every_name_of_the_drawn_macro_resolves(circuits, deck):
    names = names_in(ROOT / "benches" / deck)
    assert names
    missing = [n for n in names if not resolve(circuits, "bench", n)]
    assert not missing, missing


def test_the_weak_macro_takes_the_same_names(circuits):
    # slice_weak is the extracted slice with one cell shifted, written at run time
    circuits = dict(circuits, slice_weak=circuits["slice"])
    names = names_in(ROOT / "benches" / "stimulus" / "macro_state.sp")
    assert len(names) == 512
    missing = [n for n in names if not resolve(circuits, "bench_weak", n, drawn={"slice", "slice_weak"})]
    assert not missing, missing


def test_the_probe_variable_names_the_probed_cell(circuits):
    text = (ROOT / "benches" / "stimulus" / "probes.sp").read_text()
    name = re.search(r"set cell_q = (\S+)", text).group(1)
    assert name == cell_net(*PROBED_CELL, "q")
    assert resolve(circuits, "bench", name)


def test_schematic_names_miss_the_extracted_slice(circuits):
    assert resolve(circuits, "bench", "xmac.xarr.xbit0.xslice.xc15_q")
    assert not resolve(circuits, "bench", "xmac.xarr.xbit0.xslice.xc15.q")
    assert not resolve(circuits, "bench", "xmac.xarr.xbit0.xslice.xcol.xc15.q")
    assert not resolve(circuits, "bench", "xmac.xarr.xbit0.xslice.xc16_q")


def test_runlog_fails_a_missed_condition(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning : IC on non-existent node - xmac.xarr.xbit0.xslice.xc0.q, ignored\n")
    assert runlog.main([str(log)]) == 1
    log.write_text("Error: .ic syntax error.: .ic v(xmac.x.q)=0\n")
    assert runlog.main([str(log)]) == 1
    log.write_text("Total iterations = 11000\n")
    assert runlog.main([str(log)]) == 0
    assert runlog.main([str(tmp_path / "missing.log")]) == 1


def test_runlog_fails_a_transient_operating_point(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: source stepping failed\nNote: Transient op started\nTotal iterations = 900\n")
    assert runlog.main([str(log)]) == 1
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert runlog.main([str(log)]) == 0
