#!/usr/bin/env python3
"""Junction areas and perimeters of the drawn bit cells, as Magic's extraction assigns them."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# layer, datatype
ACTIV, POLY, NWELL = (1, 0), (5, 0), (31, 0)
CONDUCTORS = [(6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)]
LABELS = {(8, 0): (8, 25), (10, 0): (10, 25), (30, 0): (30, 25)}

# bitcell.sp device: kind, width (um), drain net, source net
# "bitline" is BL for the left half and BLB for the right one, "node" the half's own Q or QB.
DEVICES = {
    "XPUL": ("pmos", 0.15, "node", "VDDA"), "XPUR": ("pmos", 0.15, "node", "VDDA"),
    "XPDL": ("nmos", 0.45, "node", "VSS"), "XPDR": ("nmos", 0.45, "node", "VSS"),
    "XPGL": ("nmos", 0.15, "bitline", "node"), "XPGR": ("nmos", 0.15, "bitline", "node"),
}


class JunctionError(Exception):
    pass


def connectivity(layout, top):
    """Nets from diffusion up to Metal3, named by the labels of the top cell."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    activ = l2n.make_polygon_layer(layout.layer(*ACTIV), "activ")
    poly = l2n.make_polygon_layer(layout.layer(*POLY), "poly")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    stack = [diffusion] + [l2n.make_polygon_layer(layout.layer(*layer), f"layer{layer[0]}") for layer in CONDUCTORS]
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(stack[-1])
    for metal, (number, datatype) in LABELS.items():
        text = l2n.make_text_layer(layout.layer(number, datatype), f"text{number}")
        l2n.connect(stack[1 + CONDUCTORS.index(metal)], text)
    l2n.extract_netlist()
    return l2n, diffusion


def inner_point(polygon, dbu):
    """A point inside the polygon: the centre of the first piece of its decomposition."""
    points = list(polygon.decompose_trapezoids()[0].each_point())
    return db.DPoint(sum(p.x for p in points) * dbu / len(points), sum(p.y for p in points) * dbu / len(points))


def drawn_devices(gds, cell):
    """Every MOS of the array (above y = 0) as (kind, width, [(net, area, perimeter)] for its two sides).

    A diffusion region shared by n gates gives each of them 1/n of its area and of its whole
    perimeter, gate edges included, which is how Magic's ext2spice reports the drawn slice.
    """
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise JunctionError(f"{gds} cannot be read: {error}") from error
    if not layout.has_cell(cell):
        raise JunctionError(f"{gds} holds no cell {cell}")
    top = layout.cell(cell)
    top.flatten(True)
    dbu = layout.dbu
    l2n, probed = connectivity(layout, top)

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    activ, poly, nwell = region(ACTIV), region(POLY), region(NWELL)
    diffusion = list((activ - poly).merged().each())
    diffusion_edges = (activ - poly).merged().edges()
    gates = [g for g in (activ & poly).merged().each() if g.bbox().bottom >= 0]
    if not gates:
        raise JunctionError(f"{gds} has no gate above y = 0 in {cell}")

    sides = []
    sharers = defaultdict(int)
    for gate in gates:
        grown = db.Region(gate).sized(1)
        touching = [i for i, piece in enumerate(diffusion) if not (db.Region(piece) & grown).is_empty()]
        if len(touching) != 2:
            raise JunctionError(f"the gate at {gate.bbox().to_dtype(dbu)} touches {len(touching)} diffusions")
        sides.append(touching)
        for i in touching:
            sharers[i] += 1

    nets = {}
    for i in sharers:
        net = l2n.probe_net(probed, inner_point(diffusion[i], dbu))
        if net is None:
            raise JunctionError(f"no net on the diffusion at {diffusion[i].bbox().to_dtype(dbu)}")
        nets[i] = net.expanded_name()

    devices = []
    for gate, touching in zip(gates, sides):
        kind = "nmos" if db.Region(gate).interacting(nwell).is_empty() else "pmos"
        width = round((db.Region(gate).edges() & diffusion_edges).length() * dbu / 2, 3)
        terminals = [(nets[i], diffusion[i].area() * dbu * dbu / sharers[i], diffusion[i].perimeter() * dbu / sharers[i])
                     for i in touching]
        devices.append((kind, width, terminals))
    return devices


def measure(gds, cell="slice"):
    """Mean as, ad (um2), ps, pd (um) over the drawn cells for each device of bitcell.sp."""
    devices = drawn_devices(gds, cell)

    # storage nodes: the unlabelled side of each access device, on the left where it meets BL
    half = {}
    for kind, width, terminals in devices:
        labelled = [t for t in terminals if t[0] in ("BL", "BLB")]
        if kind == "nmos" and len(labelled) == 1:
            other = terminals[1] if terminals[0] is labelled[0] else terminals[0]
            half[other[0]] = "L" if labelled[0][0] == "BL" else "R"

    def plays(net, role, side):
        if role == "node":
            return half.get(net) == side
        if role == "bitline":
            return net == ("BL" if side == "L" else "BLB")
        return net == role

    sums = {name: [0.0, 0.0, 0.0, 0.0, 0] for name in DEVICES}
    for kind, width, terminals in devices:
        found = None
        for name, (want_kind, want_width, drain, source) in DEVICES.items():
            if kind != want_kind or abs(width - want_width) > 0.001:
                continue
            for first, second in (terminals, terminals[::-1]):
                if plays(first[0], drain, name[-1]) and plays(second[0], source, name[-1]):
                    found = name, first, second
        if found is None:
            raise JunctionError(f"a drawn {kind} {width} um wide on {terminals[0][0]} and {terminals[1][0]} "
                                "is no device of the bit cell")
        name, drain_side, source_side = found
        sums[name][0] += drain_side[1]
        sums[name][1] += drain_side[2]
        sums[name][2] += source_side[1]
        sums[name][3] += source_side[2]
        sums[name][4] += 1

    result = {}
    for name, (ad, pd, as_, ps, count) in sums.items():
        if count == 0:
            raise JunctionError(f"no drawn device matches {name}")
        result[name] = {"as": as_ / count, "ad": ad / count, "ps": ps / count, "pd": pd / count, "count": count}
    return result


def schematic(path):
    """as, ad (um2), ps, pd (um) of each MOS in a SPICE file."""
    scale = {"p": 1.0, "f": 1e-3, "u": 1.0}
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(X\w+)\s.*\bsg13_lv_[np]mos\b(.*)$", line)
        if not match:
            continue
        values[match.group(1)] = {}
        for key in ("as", "ad", "ps", "pd"):
            found = re.search(rf"\b{key}=(\d+(?:\.\d*)?)([pfu])(?=\s|$)", match.group(2))
            if not found:
                raise JunctionError(f"{path}: {match.group(1)} has no readable {key}")
            values[match.group(1)][key] = float(found.group(1)) * scale[found.group(2)]
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "layout" / "slice.gds"))
    args = parser.parse_args()
    try:
        measured = measure(args.gds)
    except JunctionError as error:
        sys.exit(f"junctions: {error}")
    for name, value in measured.items():
        print(f"{name} as={value['as']:.5g}p ad={value['ad']:.5g}p ps={value['ps']:.4g}u pd={value['pd']:.4g}u"
              f"  ({value['count']} drawn)")


if __name__ == "__main__":
    main()
