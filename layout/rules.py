"""Own measurement of the kit's LU.b and wide-line spacing rules on a drawn GDS."""

import argparse
import math
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    db = None

# kit layers (layer, datatype), as in the kit's layers_def.drc
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)  # nSD:block, which the kit's N+ leaves out
PSD = (14, 0)
NWELL = (31, 0)

# wide-line cases per metal: (wider than um, run above um, space um)
WIDE_CASES = {
    "Metal1": ((8, 0), ((0.3, 1.0, 0.22), (10.0, 10.0, 0.6))),
    "Metal2": ((10, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))),
    "Metal3": ((30, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))),
    "Metal4": ((50, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))),
    "Metal5": ((67, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))),
    "TopMetal2": ((134, 0), ((5.0, 50.0, 5.0),)),
}

LU_B_UM = 20.0

# Spaces up to the largest rule of a layer plus this much are measured for the margin.
MARGIN_WINDOW_UM = 2.0

# Ties are grown by their Minkowski sum with a 256-gon inscribed in the circle, which falls short of
# it by 1.5 nm at 20 um, so with the 1 nm grid the distance is good to about 2 nm.
CIRCLE_POINTS = 256
BISECTION_STEPS = 64

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def load(path, top_name):
    if db is None:
        raise RuleError(f"klayout.db cannot be imported by {sys.executable}")
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path}: not a GDSII stream (no HEADER record at its start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS: {error}") from None
    cell = layout.cell(top_name)
    if cell is None:
        found = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise RuleError(f"{path}: no cell {top_name} (top cells: {found})")
    return layout, cell


def check_netlist(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such netlist")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == top_name.lower():
            return
    raise RuleError(f"{path} defines no subcircuit {top_name}, so the GDS measured is not the cell signed off")


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um(layout, value):
    return value * layout.dbu


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


def box_text(layout, box):
    return (f"({um(layout, box.left):.3f}, {um(layout, box.bottom):.3f}) to "
            f"({um(layout, box.right):.3f}, {um(layout, box.top):.3f})")


# LU.b

def nplus_and_ties(layout, cell):
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    nwell = flat(layout, cell, NWELL)
    nplus = activ - psd - flat(layout, cell, NSD_BLOCK) - nwell
    pplus = (activ & psd) - nwell
    ties = pplus.overlapping(flat(layout, cell, CONT))
    return nplus, ties


def grown(ties, radius):
    if radius <= 0:
        return ties.dup()
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    return ties.minkowski_sum(circle)


def beyond(nplus, ties, radius):
    return nplus - grown(ties, radius)


def lu_b_distance(layout, cell):
    """Smallest tie growth in um that covers every point of N+ outside NWell."""
    nplus, ties = nplus_and_ties(layout, cell)
    if nplus.is_empty():
        raise RuleError("no N+ active outside NWell: LU.b cannot be measured")
    if ties.is_empty():
        raise RuleError("no substrate tie (P+ active outside NWell with a contact): LU.b cannot be measured")

    both = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.ceil(math.hypot(both.width(), both.height()))) + 2
    if beyond(nplus, ties, low).is_empty():
        return 0.0, db.Region()
    if not beyond(nplus, ties, high).is_empty():
        raise RuleError("ties grown past the layout's extent still leave N+ uncovered")

    for _ in range(BISECTION_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    farthest = beyond(nplus, ties, low)
    return um(layout, high), farthest


# wide-line spacing

def line_key(edge):
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(dx, dy)
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return (dx, dy, dx * edge.p1.y - dy * edge.p1.x)


def span(edge, key):
    dx, dy = key[0], key[1]
    ends = sorted((dx * edge.p1.x + dy * edge.p1.y, dx * edge.p2.x + dy * edge.p2.y))
    return ends[0], ends[1]


def side_index(wide):
    index = {}
    for edge in wide.edges().each():
        if edge.is_degenerate():
            continue
        key = line_key(edge)
        index.setdefault(key, []).append(span(edge, key))
    return index


def run_beside(index, side, other):
    """Longest run, in dbu, over which edge side lies on a wide part and faces edge other."""
    if side.is_degenerate():
        return 0.0
    key = line_key(side)
    pieces = index.get(key)
    if not pieces:
        return 0.0
    low, high = span(side, key)
    facing = sorted((key[0] * other.p1.x + key[1] * other.p1.y, key[0] * other.p2.x + key[1] * other.p2.y))
    low, high = max(low, facing[0]), min(high, facing[1])
    longest = max((min(high, end) - max(low, start) for start, end in pieces), default=0)
    return max(longest, 0) / math.hypot(key[0], key[1])


def wide_space(layout, cell):
    """Violation places, smallest margin in um (None where no wide line has a measured neighbour) and notes."""
    violations, margin, notes = 0, None, []
    for name, (layer, cases) in WIDE_CASES.items():
        metal = flat(layout, cell, layer)
        if metal.is_empty():
            continue

        rules = []
        for width, run, space in cases:
            half = to_dbu(layout, width / 2)
            wide = metal.sized(-half).sized(half) & metal
            if not wide.is_empty():
                rules.append((side_index(wide), to_dbu(layout, run), space))
        if not rules:
            continue

        reach = to_dbu(layout, max(space for _, _, space in cases) + MARGIN_WINDOW_UM)
        pairs = metal.space_check(reach, metrics=db.Region.Projection, shielded=True)

        markers = db.Region()
        for pair in pairs.each():
            rule = None
            for index, run, space in rules:
                beside = max(run_beside(index, pair.first, pair.second), run_beside(index, pair.second, pair.first))
                if beside > run and (rule is None or space > rule):
                    rule = space
            if rule is None:
                continue
            distance = um(layout, pair.distance())
            if margin is None or distance - rule < margin:
                margin = distance - rule
            if distance < rule - 1e-9:
                markers.insert(pair.polygon(1))
                notes.append(f"{name}: space {distance:.3f} um below {rule} um at {box_text(layout, pair.bbox())}")

        markers.merge()
        violations += markers.count()
    return violations, margin, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--netlist", help="a netlist that must define the top cell, such as $SIGNOFF_NETLIST")
    arguments = parser.parse_args(argv)

    try:
        if arguments.netlist:
            check_netlist(arguments.netlist, arguments.top)
        layout, cell = load(arguments.gds, arguments.top)
        distance, farthest = lu_b_distance(layout, cell)
        violations, margin, notes = wide_space(layout, cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    if distance > LU_B_UM:
        place = box_text(layout, farthest.bbox())
        print(f"LU.b: N+ {distance:.3f} um from the nearest tie, around {place}", file=sys.stderr)
    for note in notes:
        print(note, file=sys.stderr)
    if margin is None:
        print(f"no wide line has a neighbour within its rule plus {MARGIN_WINDOW_UM} um, so no margin is printed",
              file=sys.stderr)

    print(f"lu_b_distance_um = {distance:.3f}")
    print(f"wide_space_violations = {violations}")
    if margin is not None:
        print(f"wide_space_margin_um = {margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
