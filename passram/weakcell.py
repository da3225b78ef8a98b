"""Weak-cell bench: cells of the macro at their 4 sigma worst points for writing and for reading.

A figure of the lone cell is taken with each device weakened by one threshold sigma in turn,
and the point 4 sigma away along the gradient that lowers the figure most is the most likely
failing cell. For writing, the figure is the write trip voltage: the bitline level, swept down
with the wordline and the other bitline at the supply, at which the cell flips. For reading, it
is the read current out of the bitline.

The macro then runs the access sequence once, with four shifted cells at row 15, column 0 of the
four bits of the word: the read-worst cell in bit 0, the write-worst cell in bit 1, and their
mirror images, the worst points for the other data value, in bits 2 and 3.

  write: the time from the flip to the wordline falling, the write of 0 on bit 1 and the write
         of 1 on bit 3
  read:  the split at SBL/SBLB when SAE rises, the read of 0 on bit 0 right after a read of 1
         and the read of 1 on bit 2 right after a read of 0

The macro runs on the extracted slice, as the access bench does. The shifted cells sit inside
it: the slice's extracted subcircuit is copied as slice_weak with each of the cell's six gates
reached through a DC source of its shift, as in benches/weak_cell.sp.

Run as a signoff command bench (python3 -m passram.weakcell): it reads $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD, runs its ngspice decks one after another, and
exits non-zero when a simulation, its operating point, an initial condition or a measure fails.
"""
import math
import os
import sys
from pathlib import Path

from passram import spice
from passram.nets import PROBED_CELL, cell_net

ROOT = Path(__file__).resolve().parents[1]
DEVICES = ("pul", "pdl", "pgl", "pur", "pdr", "pgr")
MIRROR = {"pul": "pur", "pdl": "pdr", "pgl": "pgr", "pur": "pul", "pdr": "pdl", "pgr": "pgl"}
SHIFTED_ROW = PROBED_CELL[2]

# the read-worst cell where the access bench measures the split, the write-worst one beside it,
# and their mirror images in the other two bits
BITS = {"read0": PROBED_CELL[0], "write0": 1, "read1": 2, "write1": 3}

# threshold sigma of each device, from the kit's coefficients over sqrt(W L)
NMOS_MV_UM = 3.9
PMOS_MV_UM = 2.2
SIZES_UM = {"pu": (0.15, 0.13), "pd": (0.45, 0.13), "pg": (0.15, 0.13)}
SIGMA_PER_UNIT = 4.0


class WeakCellError(RuntimeError):
    pass


def sigma_v(device):
    width, length = SIZES_UM[device[:2]]
    coefficient = PMOS_MV_UM if device.startswith("pu") else NMOS_MV_UM
    return coefficient / math.sqrt(width * length) * 1e-3


def worst_point(figures_by_device, nominal, sigmas, distance=SIGMA_PER_UNIT):
    """Shifts (V) that lower a figure most for a given distance in sigma units.

    figures_by_device[d] is the figure with device d weakened by sigmas[d]; the gradient in
    sigma units is that less the nominal figure, and the worst point is -distance times its
    unit vector.
    """
    gradient = {d: figures_by_device[d] - nominal for d in figures_by_device}
    norm = math.sqrt(sum(g * g for g in gradient.values()))
    if norm == 0:
        raise WeakCellError("the figure does not move with any device")
    return {d: -distance * gradient[d] / norm * sigmas[d] for d in figures_by_device}


def mirrored(shifts):
    return {MIRROR[d]: value for d, value in shifts.items()}


STOPPED = ("Timestep too small", "aborted", "could not be simulated")


# a run that stopped, whose operating point fell back to a transient one, or whose .ic missed its net
check_log = spice.checker(STOPPED, WeakCellError)


def run(deck, folder, name, cpu):
    return spice.run(deck, folder, name, cpu, check_log)


def includes(paths):
    return "".join(f".include {path}\n" for path in paths)


def cell_deck(header, netlist, vdd, sigmas, mode):
    """Lone cell figures: nominal, then each device weakened by one sigma."""
    cases = [("nominal", None)] + [(d, d) for d in DEVICES]
    lines = [f"passram {mode} figure of the lone bit cell",
             includes([header, netlist, ROOT / "benches" / "weak_cell.sp"])]
    lines.append(".param " + " ".join(f"cell_{d}=0" for d in DEVICES))
    lines.append("XCELL CBL CBLB CWL VDDA 0 bitcell_shifted " + " ".join(f"{d}={{cell_{d}}}" for d in DEVICES))
    lines += ["VDDA VDDA 0 {vdd}", "VCBL CBL 0 {vdd}", "VCBLB CBLB 0 {vdd}", "VCWL CWL 0 {vdd}"]

    # write: Q holds 1 while BL is swept down; read: Q holds 0 and BL sinks the read current
    if mode == "write":
        lines.append(".nodeset v(xcell.q)={vdd} v(xcell.qb)=0")
    else:
        lines.append(".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}")
    lines += [".control", "set num_threads=1"]
    for label, device in cases:
        for d in DEVICES:
            value = sigmas[d] if d == device else 0.0
            lines.append(f"alterparam cell_{d}={value:.6g}")
        lines += ["reset", f"let cell_{label} = -1"]
        if mode == "write":
            lines += [f"dc VCBL {vdd:.4f} 0 -1m",
                      f"meas dc cell_{label} when v(xcell.q)={vdd / 2:.4f} fall=1"]
        else:
            lines += ["op", f"let cell_{label} = -i(vcbl)"]
        lines.append(f'echo "cell_{label} = $&cell_{label}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def subcircuit(text, name):
    """Lines of .subckt name ... .ends, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    start = next((k for k, line in enumerate(lines)
                  if line.lower().startswith(".subckt ") and line.split()[1].lower() == name), None)
    if start is None:
        raise WeakCellError(f"the netlist defines no subcircuit {name}")
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise WeakCellError(f"subcircuit {name} has no .ends")
    return lines[start:end + 1]


def shifted_slice(text, row=SHIFTED_ROW):
    """The extracted slice as slice_weak, the cell of `row` with its six gates shifted.

    The cell's devices are found by their nets in the flat netlist: xcR_q and xcR_qb (R the
    row) and WLR. A pull-up or pull-down has one storage node as drain or source and the
    other as gate; an access device has WLR as gate. Each gate moves behind a DC source of
    the shift, so that a positive shift weakens its device.
    """
    q, qb, wordline = f"xc{row}_q", f"xc{row}_qb", f"wl{row}"
    lines = subcircuit(text, "slice")
    header = lines[0].split()
    header[1] = "slice_weak"
    out = [" ".join(header) + " " + " ".join(f"{d}=0" for d in DEVICES)]
    found = {}
    for line in lines[1:-1]:
        words = line.split()
        if not words or not words[0].lower().startswith(("x", "m")) or len(words) < 6:
            out.append(line)
            continue
        drain, gate, source, model = words[1].lower(), words[2].lower(), words[3].lower(), words[5].lower()
        ends = {drain, source}
        role = None
        if "pmos" in model and gate == qb and q in ends:
            role = "pul"
        elif "pmos" in model and gate == q and qb in ends:
            role = "pur"
        elif "nmos" in model and gate == qb and q in ends:
            role = "pdl"
        elif "nmos" in model and gate == q and qb in ends:
            role = "pdr"
        elif "nmos" in model and gate == wordline and q in ends:
            role = "pgl"
        elif "nmos" in model and gate == wordline and qb in ends:
            role = "pgr"
        if role is None:
            out.append(line)
            continue
        if role in found:
            raise WeakCellError(f"cell {row} of the slice has two {role} devices")
        found[role] = words[0]
        shifted_gate = f"weak_gate_{role}"
        words[2] = shifted_gate
        out.append(" ".join(words))
        # NMOS gates sit lower and PMOS gates higher by the shift
        if role in ("pul", "pur"):
            out.append(f"VWEAK_{role} {shifted_gate} {gate} {{{role}}}")
        else:
            out.append(f"VWEAK_{role} {gate} {shifted_gate} {{{role}}}")
    missing = [d for d in DEVICES if d not in found]
    if missing:
        raise WeakCellError(f"cell {row} of the slice lacks " + ", ".join(missing))
    out.append(".ends slice_weak")
    return "\n".join(out) + "\n"


def renamed(lines, new):
    """A subcircuit's lines under another name."""
    first = lines[0].split()
    return [" ".join([first[0], new] + first[2:])] + lines[1:-1] + [f".ends {new}"]


def word_levels(text, bits=BITS):
    """The weak variant's bit, array and macro, copied so that every bit holds a shifted slice.

    netlist/weak.sp puts slice_weak, shifted by the weak_ parameters, in bit 0. Each copy
    bit_weak_ROLE takes its shifts from the ROLE_ parameters instead, array_weak_word puts the
    copy of each role in its bit, and passram_weak_word holds that array.
    """
    source = subcircuit(text, "bit_weak")
    if sum(line.count("{weak_") for line in source) != len(DEVICES):
        raise WeakCellError("bit_weak does not pass the six weak_ shifts to its slice")
    out = []
    for role in bits:
        out += [line.replace("{weak_", f"{{{role}_") for line in renamed(source, f"bit_weak_{role}")]

    array_lines = renamed(subcircuit(text, "array_weak"), "array_weak_word")
    for role, bit in bits.items():
        found = 0
        for k, line in enumerate(array_lines):
            words = line.split()
            if words and words[0].lower() == f"xbit{bit}" and words[-1].lower() in ("bit", "bit_weak"):
                array_lines[k] = " ".join(words[:-1] + [f"bit_weak_{role}"])
                found += 1
        if found != 1:
            raise WeakCellError(f"array_weak has no bit {bit}")

    macro_lines = renamed(subcircuit(text, "passram_weak"), "passram_weak_word")
    found = 0
    for k, line in enumerate(macro_lines):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "array_weak":
            macro_lines[k] = " ".join(words[:-1] + ["array_weak_word"])
            found += 1
    if found != 1:
        raise WeakCellError("passram_weak holds no array_weak")
    return "\n".join(out + array_lines + macro_lines) + "\n"


# The operating point goes straight to source stepping. The direct Newton attempt fails on this
# deck and cost half of the operating point's time, and gmin stepping without it failed at tt
# (doc/failures/operating_point_direct_attempt.rst).
OPTIONS = ".options method=trap reltol=1e-4 rshunt=1e9 itl1=500 itl4=100 noopiter gminsteps=0"


def macro_deck(header, netlist, folder, shifts, measures, options=OPTIONS):
    """The access sequence with the shifted cell of each role in its bit; shifts[role] in V."""
    weak_slice = folder / "slice_weak.sp"
    weak_slice.write_text(shifted_slice(Path(netlist).read_text()))
    word = folder / "weak_word.sp"
    word.write_text(word_levels((ROOT / "netlist" / "weak.sp").read_text()))
    levels = [ROOT / "netlist" / f"{name}.sp" for name in ("column", "bit", "weak")]
    saved = ["v(vdd)", "v(xmac.wl15)", "v(xmac.sae)"] + [f"v(q{bit})" for bit in sorted(BITS.values())]
    saved += [f"v({cell_net(BITS[role], 0, SHIFTED_ROW, 'q')})" for role in ("write0", "write1")]
    saved += [f"v(xmac.xarr.xbit{BITS[role]}.{line})" for role in ("read0", "read1") for line in ("sbl", "sblb")]
    lines = ["passram weak-cell access sequence through the macro",
             includes([header, netlist, weak_slice] + levels + [word]
                      + [ROOT / "benches" / "stimulus" / "access.sp",
                         ROOT / "benches" / "stimulus" / "macro_state.sp"])]
    for role in BITS:
        lines.append(".param " + " ".join(f"{role}_{d}={shifts[role][d]:.6g}" for d in DEVICES))
    lines += ["VVDD VDD 0 {vdd}", "VVDDA VDDA 0 {vdd}",
              "XMAC CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VDDA 0 passram_weak_word",
              "CQ0 Q0 0 20f", "CQ1 Q1 0 20f", "CQ2 Q2 0 20f", "CQ3 Q3 0 20f",
              ".ic v(xmac.xctl.acc)=0 v(xmac.xctl.we_s)={vdd}",
              "* No KLU: with it the transient of this deck slowed to a crawl (doc/solver_settings_access.rst)",
              options,
              ".tran 20p {tstop} 0 0.5n", ".control", "set num_threads=1",
              "save " + " ".join(saved),
              "run", "let half = v(vdd)[0] / 2"]
    lines += measures
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(name, expression):
    """A measure that starts at -1 and is echoed, so that a miss shows as -1."""
    return [f"let {name} = -1", f"meas tran {name} {expression}", f'echo "{name} = $&{name}"']


def edge(cycle):
    return 5 + 8 * cycle


def write_measures(label, cycle, direction):
    """The write-worst cell flips against the wordline falling; the read of the next cycle is sampled."""
    start = edge(cycle)
    bit = BITS[label]
    q = cell_net(bit, 0, SHIFTED_ROW, "q")
    lines = measure(f"flip_{label}", f"when v({q})=$&half {direction}=1 from={start}n to={start + 8}n")
    lines += measure(f"wl_{label}", f"when v(xmac.wl15)=$&half fall=1 from={start}n to={start + 8}n")
    lines += measure(f"level_{label}", f"find v(q{bit}) at={start + 15}n")
    return lines


def read_measures(label, cycle):
    """The split of the read-worst cell's read at SAE and the level that it returns."""
    start = edge(cycle)
    bit = BITS[label]
    lines = measure(f"sae_{label}", f"when v(xmac.sae)=$&half rise=1 from={start}n to={start + 8}n")
    lines += [f"let sbl_{label} = -1", f"let sblb_{label} = -1", f"if sae_{label} gt 0",
              f"  meas tran sbl_{label} find v(xmac.xarr.xbit{bit}.sbl) at=$&sae_{label}",
              f"  meas tran sblb_{label} find v(xmac.xarr.xbit{bit}.sblb) at=$&sae_{label}", "end",
              f'echo "sbl_{label} = $&sbl_{label}"', f'echo "sblb_{label} = $&sblb_{label}"']
    lines += measure(f"level_{label}", f"find v(q{bit}) at={start + 7}n")
    return lines


# cycle 2 writes 0 over a 1, cycle 3 reads 0 after a read of 1, cycle 4 writes 1 over a 0 and
# cycle 5 reads 1 after a read of 0
MEASURES = (write_measures("write0", 2, "fall") + read_measures("read0", 3)
            + write_measures("write1", 4, "rise") + read_measures("read1", 5))


def lone_cell(header, netlist, vdd, sigmas, mode, folder, cpu):
    values = run(cell_deck(header, netlist, vdd, sigmas, mode), folder, f"cell_{mode}", cpu)
    labels = ["nominal"] + list(DEVICES)
    if any(values.get(f"cell_{label}", -1) <= 0 for label in labels):
        raise WeakCellError(f"the lone cell's {mode} figure was not found in every case")
    worst0 = worst_point({d: values[f"cell_{d}"] for d in DEVICES}, values["cell_nominal"], sigmas)
    shift = SIGMA_PER_UNIT * math.sqrt(sum((values[f"cell_{d}"] - values["cell_nominal"]) ** 2 for d in DEVICES))
    return values["cell_nominal"], shift, worst0


def write_figures(result, vdd):
    margins = []
    for label in ("write0", "write1"):
        flip, wordline = result.get(f"flip_{label}", -1), result.get(f"wl_{label}", -1)
        if flip <= 0 or wordline <= 0:
            raise WeakCellError(f"the weak cell did not flip on {label}")
        margins.append((wordline - flip) * 1e9)
    level0, level1 = result.get("level_write0", -1), result.get("level_write1", -1)
    if level0 < -0.5 or level1 < -0.5:
        raise WeakCellError("a read after a weak write was not sampled")
    errors = int(level0 > vdd / 2) + int(level1 < vdd / 2)
    return {"weak_write0_margin_ns": margins[0], "weak_write1_margin_ns": margins[1],
            "weak_write_margin_ns": min(margins), "weak_write_errors": errors}


def read_figures(result, vdd):
    splits = {}
    for label, low, high in (("read0", "sbl", "sblb"), ("read1", "sblb", "sbl")):
        if result.get(f"sae_{label}", -1) <= 0 or result.get(f"sbl_{label}", -1) < 0 \
                or result.get(f"sblb_{label}", -1) < 0:
            raise WeakCellError(f"no split was measured on {label}")
        splits[label] = (result[f"{high}_{label}"] - result[f"{low}_{label}"]) * 1e3
    level0, level1 = result.get("level_read0", -1), result.get("level_read1", -1)
    if level0 < -0.5 or level1 < -0.5:
        raise WeakCellError("a weak-cell read was not sampled")
    errors = int(level0 > vdd / 2) + int(level1 < vdd / 2)
    return {"weak_read0_split_mv": splits["read0"], "weak_read1_split_mv": splits["read1"],
            "weak_split_mv": min(splits.values()), "weak_read_errors": errors}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m passram.weakcell", file=sys.stderr)
        return 2
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    sigmas = {d: sigma_v(d) for d in DEVICES}
    printed = {}
    cpu = {"s": 0.0}
    try:
        points = {}
        for mode, unit in (("write", "v"), ("read", "a")):
            nominal, shift, worst0 = lone_cell(header, netlist, vdd, sigmas, mode, folder, cpu)
            points[mode] = worst0
            printed[f"cell_nominal_{unit}"] = nominal
            printed[f"cell_shift_{unit}"] = -shift
            printed.update({f"{mode}_worst_{d}_mv": worst0[d] * 1e3 for d in DEVICES})

        shifts = {"read0": points["read"], "write0": points["write"],
                  "read1": mirrored(points["read"]), "write1": mirrored(points["write"])}
        result = run(macro_deck(header, netlist, folder, shifts, MEASURES), folder, "macro", cpu)
        printed.update(write_figures(result, vdd))
        printed.update(read_figures(result, vdd))
    except WeakCellError as error:
        print(f"weakcell: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu['s']:.6g}")
        return 1
    printed["cpu_s"] = cpu["s"]
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
