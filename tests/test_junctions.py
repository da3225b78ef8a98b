"""Junctions of netlist/bitcell.sp against the drawn tile, and layout/junctions.py on known shapes."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import junctions  # noqa: E402


def test_bit_cell_junctions_are_the_drawn_tiles(tmp_path):
    gds = tmp_path / "slice.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "column_slice.py"), str(gds)], check=True,
                   capture_output=True, timeout=120)
    drawn = junctions.measure(gds)
    written = junctions.schematic(ROOT / "netlist" / "bitcell.sp")
    assert sorted(written) == sorted(junctions.DEVICES)
    for name, values in drawn.items():
        assert values["count"] == 16
        for key in ("as", "ad", "ps", "pd"):
            assert written[name][key] == pytest.approx(values[key], rel=0.005), f"{name} {key}"


# Known shapes: two cells, each device pair in one vertical strip of active with its two gates,
# the shared middle region on the labelled net and the outer regions on the cells' own nodes.
GATE = 0.13


def strip(cell, layout, x, width, outer, middle, net, well=False):
    """Active from y 0.5 up: outer[0], gate, middle, gate, outer[1]; returns the outer regions' centres."""
    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    y0 = 0.5
    y1 = y0 + outer[0]
    y2 = y1 + GATE + middle
    top = y2 + GATE + outer[1]
    box((1, 0), x, y0, x + width, top)
    box((5, 0), x - 0.1, y1, x + width + 0.1, y1 + GATE)
    box((5, 0), x - 0.1, y2, x + width + 0.1, y2 + GATE)
    if well:
        box((31, 0), x - 0.3, 0.2, x + width + 0.3, top + 0.3)
    centre = x + width / 2
    ym = y1 + GATE + middle / 2
    box((6, 0), centre - 0.02, ym - 0.02, centre + 0.02, ym + 0.02)
    box((8, 0), centre - 0.05, ym - 0.05, centre + 0.05, ym + 0.05)
    cell.shapes(layout.layer(8, 25)).insert(db.DText(net, db.DTrans(db.DVector(centre, ym))))
    return (centre, y0 + outer[0] / 2), (centre, y2 + GATE + outer[1] / 2)


def node(cell, layout, points, y_wire):
    """Contacts on the given diffusion points, joined on Metal1 by a wire at y_wire."""
    xs = [p[0] for p in points]
    for x, y in points:
        cell.shapes(layout.layer(6, 0)).insert(db.DBox(x - 0.02, y - 0.02, x + 0.02, y + 0.02))
        cell.shapes(layout.layer(8, 0)).insert(db.DBox(x - 0.05, min(y, y_wire) - 0.05, x + 0.05, max(y, y_wire) + 0.05))
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(min(xs) - 0.05, y_wire - 0.05, max(xs) + 0.05, y_wire + 0.05))


def known_layout(path, drop_pull_ups=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("slice")
    # left half: access (BL), pull-down (VSS), pull-up (VDDA); the right half mirrors the kinds.
    # The node wires of the two halves cross no other metal: left at y 0.1 and 3.0, right at 0.2 and 3.1.
    gl = strip(cell, layout, 0.0, 0.15, (0.30, 0.50), 0.44, "BL")
    dl = strip(cell, layout, 1.0, 0.45, (0.40, 0.40), 0.38, "VSS")
    ul = [] if drop_pull_ups else [strip(cell, layout, 2.0, 0.15, (0.35, 0.35), 0.30, "VDDA", well=True)]
    ur = [] if drop_pull_ups else [strip(cell, layout, 4.0, 0.15, (0.35, 0.35), 0.30, "VDDA", well=True)]
    dr = strip(cell, layout, 5.0, 0.45, (0.40, 0.40), 0.38, "VSS")
    gr = strip(cell, layout, 6.0, 0.15, (0.30, 0.50), 0.44, "BLB")
    for pieces, y_first, y_second in (([gl, dl] + ul, 0.1, 3.0), ([gr, dr] + ur, 0.2, 3.1)):
        node(cell, layout, [p[0] for p in pieces], y_first)
        node(cell, layout, [p[1] for p in pieces], y_second)
    layout.write(str(path))


def test_known_shapes(tmp_path):
    gds = tmp_path / "known.gds"
    known_layout(gds)
    values = junctions.measure(gds)
    # access device: BL region 0.15 x 0.44 shared by two gates; node regions 0.30 and 0.50 long
    assert values["XPGL"]["ad"] == pytest.approx(0.15 * 0.44 / 2, rel=1e-3)
    assert values["XPGL"]["pd"] == pytest.approx(2 * (0.15 + 0.44) / 2, rel=1e-3)
    assert values["XPGL"]["as"] == pytest.approx((0.15 * 0.30 + 0.15 * 0.50) / 2, rel=1e-3)
    assert values["XPGL"]["ps"] == pytest.approx((2 * (0.15 + 0.30) + 2 * (0.15 + 0.50)) / 2, rel=1e-3)
    assert values["XPGR"]["ad"] == pytest.approx(0.15 * 0.44 / 2, rel=1e-3)
    # pull-down: drain on the node, source on the shared VSS region
    assert values["XPDL"]["ad"] == pytest.approx(0.45 * 0.40, rel=1e-3)
    assert values["XPDL"]["as"] == pytest.approx(0.45 * 0.38 / 2, rel=1e-3)
    assert values["XPDR"]["ps"] == pytest.approx(2 * (0.45 + 0.38) / 2, rel=1e-3)
    # pull-up: in the well, source on VDDA
    assert values["XPUL"]["ad"] == pytest.approx(0.15 * 0.35, rel=1e-3)
    assert values["XPUR"]["as"] == pytest.approx(0.15 * 0.30 / 2, rel=1e-3)
    assert all(v["count"] == 2 for v in values.values())


def test_missing_device_fails(tmp_path):
    gds = tmp_path / "no_pull_ups.gds"
    known_layout(gds, drop_pull_ups=True)
    with pytest.raises(junctions.JunctionError, match="XPU"):
        junctions.measure(gds)


def test_missing_cell_fails(tmp_path):
    gds = tmp_path / "known.gds"
    known_layout(gds)
    with pytest.raises(junctions.JunctionError, match="no cell"):
        junctions.measure(gds, cell="nokit_slice")


def test_unreadable_netlist_values_fail(tmp_path):
    text = (ROOT / "netlist" / "bitcell.sp").read_text()
    garbled = tmp_path / "bitcell.sp"
    garbled.write_text(text.replace("ps=0.83u", "ps=", 1))
    with pytest.raises(junctions.JunctionError, match="ps"):
        junctions.schematic(garbled)
    garbled.write_text(text.replace("ad=0.153p", "ad=0.153x", 1))
    with pytest.raises(junctions.JunctionError, match="ad"):
        junctions.schematic(garbled)


def test_replica_cell_junctions_are_the_bit_cells():
    cell = junctions.schematic(ROOT / "netlist" / "bitcell.sp")
    replica = junctions.schematic(ROOT / "netlist" / "replica_cell.sp")
    assert sorted(replica) == sorted(cell)
    for name, values in cell.items():
        assert replica[name] == values, name
