"""Operating points of the whole-macro decks under other .options lines, compared node by node.

A deck is cut to a transient of a few picoseconds past t=0, so that its first point is the
initial transient solution, with every .ic held, and its run costs little more than the
operating point. `run` makes one such run and keeps its CPU time (user plus system) and the
node voltages at t=0; `compare` reads two or more runs of the same deck and condition.
"""
import argparse
import json
import os
import re
import sys
from pathlib import Path

from passram import spice
from passram.macro import part_deck
from passram.runlog import FALLBACK, missed_conditions

ROOT = Path(__file__).resolve().parents[1]

# every node within this of the reference, and every .ic node within this of its value
TOLERANCE_V = 1e-3

CUT = ".tran 1p 2p 0 1p"

# Plain decks take the fixture without the drawn slice, which comes from the run's netlist as in
# a signoff run.
PLAIN = {"access": "benches/access.sp", "power": "benches/power.sp"}
PARTS = {"macro_state": "checkerboard_lower", "macro_state_checkerboard": "inverse_lower"}


class OpCheckError(RuntimeError):
    pass


def options_line(text):
    lines = [line for line in text.splitlines() if line.lower().startswith(".options ")]
    if len(lines) != 1:
        raise OpCheckError(f"a deck needs exactly one .options line, and this one has {len(lines)}")
    return lines[0]


def fixture(header, netlist):
    body = (ROOT / "benches" / "fixture.sp").read_text()
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".include $ROOT/netlist/slice.sp"))
    return f".include {header}\n.include {netlist}\n{body}\n"


def deck_text(name, header, netlist):
    """The deck as a run sees it, its title first."""
    if name in PARTS:
        return part_deck(PARTS[name], header, netlist)
    text = (ROOT / PLAIN[name]).read_text()
    title, rest = text.split("\n", 1)
    rest = rest.replace(".include $ROOT/benches/fixture.sp\n", fixture(header, netlist), 1)
    return title + "\n" + rest


def cut(text, options):
    """The deck with its .options line replaced, its transient cut past t=0 and its measures dropped."""
    old = options_line(text)
    text = re.sub(r"(?ms)^\.control\b.*?^\.endc\b[^\n]*\n?", "", text)
    kept = []
    for line in text.splitlines():
        low = line.lower()
        if line == old:
            kept.append(options)
        elif low.startswith(".tran "):
            kept.append(CUT)
        elif low.startswith(".include") and ("_measure.sp" in line or "probes.sp" in line):
            continue
        elif low.strip() == ".end":
            continue
        else:
            kept.append(line)
    kept += [".control", "set num_threads=1", "set filetype=ascii", "save all", "run", "rusage all",
             "write start.raw", ".endc", ".end"]
    return "\n".join(kept).replace("$ROOT", str(ROOT)) + "\n"


def conditions(text, vdd):
    """Every .ic of the deck and of the files it includes from the project, as node: volts."""
    held = {}
    for line in text.splitlines():
        if line.lower().startswith(".include"):
            path = Path(line.split(None, 1)[1].strip().replace("$ROOT", str(ROOT)))
            if path.is_file() and ROOT in path.resolve().parents:
                held.update(conditions(path.read_text(), vdd))
        elif line.lower().startswith(".ic"):
            for node, value in re.findall(r"v\(([^)]+)\)\s*=\s*(\S+)", line, re.IGNORECASE):
                held[node.lower()] = vdd if value == "{vdd}" else float(value)
    return held


def first_point(path):
    """Node voltages at the first point of an ASCII raw file, without the devices' inner nodes."""
    names, values, lines = [], [], Path(path).read_text().splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.startswith("Variables:"))
        stop = next(k for k, line in enumerate(lines) if line.startswith("Values:"))
    except StopIteration:
        raise OpCheckError(f"{path} is not an ASCII raw file") from None
    for line in lines[start + 1:stop]:
        names.append(line.split()[1].lower())
    for line in lines[stop + 1:stop + 1 + len(names)]:
        values.append(float(line.split()[-1]))
    if len(values) != len(names) or not names or names[0] != "time":
        raise OpCheckError(f"{path} holds no whole first point")
    return {name[2:-1] if name.startswith("v(") else name: value
            for name, value in zip(names[1:], values[1:]) if "#" not in name and not name.startswith("i(")}


def run(name, condition_dir, options, out):
    """One cut run; writes result.json in out and returns it."""
    condition_dir = Path(condition_dir)
    header, netlist = condition_dir / "header.spice", condition_dir / "cells.spice"
    vdd = float(re.search(r"\.param vdd=(\S+)", header.read_text()).group(1))
    text = deck_text(name, str(header), str(netlist))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    process = spice.start(cut(text, options), out, name)
    _, log, cpu_s = spice.collect(process, out, name)
    result = {"deck": name, "options": options, "cpu_s": round(cpu_s, 2), "exit": process.returncode,
              "fallback": FALLBACK in log, "missed": len(missed_conditions(log))}
    if (out / "start.raw").is_file():
        nodes = first_point(out / "start.raw")
        held = conditions(text, vdd)
        result["nodes"] = nodes
        result["held_worst_v"] = max(abs(nodes[node] - value) for node, value in held.items())
        result["held_count"] = len(held)
    (out / "result.json").write_text(json.dumps(result))
    return result


def compare(reference, other):
    """The largest node difference of other against reference, in volts, and its node."""
    nodes = {name for name in reference["nodes"] if "#" not in name}
    if nodes != {name for name in other["nodes"] if "#" not in name}:
        raise OpCheckError("the runs do not hold the same nodes")
    node = max(sorted(nodes), key=lambda n: abs(reference["nodes"][n] - other["nodes"][n]))
    return abs(reference["nodes"][node] - other["nodes"][node]), node


def verdict(reference, other):
    """Whether other gives the reference's initial solution with every .ic held."""
    if other["exit"] != 0 or other["fallback"] or other["missed"] or "nodes" not in other:
        return False
    return compare(reference, other)[0] <= TOLERANCE_V and other["held_worst_v"] <= TOLERANCE_V


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m passram.opcheck")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run")
    one.add_argument("deck", choices=sorted(PARTS) + sorted(PLAIN))
    one.add_argument("condition", help="a signoff run folder that holds header.spice and cells.spice")
    one.add_argument("options", help="the .options line")
    one.add_argument("out")
    table = commands.add_parser("compare")
    table.add_argument("reference", help="result.json of the reference setting")
    table.add_argument("others", nargs="+")
    args = parser.parse_args(argv)

    if args.command == "run":
        result = run(args.deck, args.condition, args.options, args.out)
        print(f"{args.out}: exit {result['exit']}, {result['cpu_s']:.1f} CPU s, fallback {result['fallback']}")
        return 0 if result["exit"] == 0 and "nodes" in result else 1

    try:
        reference = json.loads(Path(args.reference).read_text())
        status = 0
        for path in args.others:
            other = json.loads(Path(path).read_text())
            if "nodes" in other and "nodes" in reference:
                worst, node = compare(reference, other)
                detail = f"largest change {worst * 1e3:.4f} mV at {node}, .ic within {other['held_worst_v'] * 1e3:.4f} mV"
            else:
                detail = "no initial solution"
            good = verdict(reference, other)
            status |= not good
            print(f"{path}: {other['cpu_s']:.1f} CPU s against {reference['cpu_s']:.1f}, {detail},"
                  f" fallback {other['fallback']}: {'same' if good else 'DIFFERENT'}")
    except (OSError, ValueError, KeyError, OpCheckError) as error:
        print(f"opcheck: {error}", file=sys.stderr)
        return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
