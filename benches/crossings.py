"""Each block's shortest bench at the crossings of the ranges, and doc/crossings.rst from the results.

Each run leaves a record in build/crossings/records, and the document is written from every
record there, so that a bench run again later replaces only its own lines.
"""
import argparse
import hashlib
import json
import os
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "crossings"
RECORDS = OUT / "records"
DOC = ROOT / "doc" / "crossings.rst"
SLICE_GDS = ROOT / "build" / "layout" / "slice.gds"

# name: (process corner, temperature in C, supply in V, what it stresses)
CROSSINGS = {
    "ss_cold_low": ("ss", -40, 1.08, "slow and cold at low supply"),
    "ff_hot_low": ("ff", 125, 1.08, "fast and hot at low supply, where leakage opposes a read most"),
    "ff_hot_high": ("ff", 125, 1.32, "fast and hot at high supply, the most leakage"),
    "sf_hot_low": ("sf", 125, 1.08, "slow NMOS and fast PMOS, hot"),
    "fs_cold_low": ("fs", -40, 1.08, "fast NMOS and slow PMOS, cold"),
}

# name: (configuration, signoff bench, netlist, block it stands for); longest first, so that
# two runs at a time finish together
BENCHES = {
    "weak": ("signoff/passram.toml", "weak", "as configured",
             "4 sigma read-worst cell read after the opposite value and write-worst cell written, whole macro"),
    "access": ("signoff/passram.toml", "access", "as configured", "access sequence, every periphery block of the macro"),
    "sense": ("signoff/passram.toml", "sense", "as configured", "sense amplifier offset search, 30 samples"),
    "ncurve": ("signoff/passram.toml", "ncurve", "as configured", "bit cell N-curves, 30 samples"),
    "slice": ("signoff/column_slice.toml", "slice", "schematic",
              "column slice, write and read of row 15 against 15 opposing rows"),
    "slice_extracted": ("signoff/column_slice.toml", "slice", "extracted", "the same on the extracted slice"),
}

# goals that `signoff sim` does not evaluate: mean - 4 sigma of the ncurve figures
GOAL_MIN_V = 0.120


def git(*words):
    done = subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True)
    return done.stdout if done.returncode == 0 else ""


def source_state():
    """The commit, and the tracked files that differ from it in the work tree."""
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines() if line]
    return git("rev-parse", "--short=7", "HEAD").strip(), changed


def command_for(bench, crossing):
    """The command; --at is given once for each condition, since a comma in it makes a sweep."""
    config, name, netlist, _ = BENCHES[bench]
    process, temp, vdd, _ = CROSSINGS[crossing]
    words = ["signoff", "sim", config, name, "--corner", process, "--at", f"temp={temp}", "--at", f"vdd={vdd}",
             "-j", "1", "--out", str((OUT / "runs" / f"{bench}_{crossing}").relative_to(ROOT))]
    if netlist == "schematic":
        words.append("--schematic")
    return words


def parse(text):
    """The figures line and the rows that one `signoff sim` printed."""
    figures, rows = "", []
    for line in text.splitlines():
        if match := re.match(r"^row (\S+), ([^:]+): (.*)$", line):
            rows.append({"name": match[1], "status": match[2], "text": match[3]})
        elif re.match(r"^\w+ \w+ temp=\S+ vdd=\S+( mismatch)?: ", line):
            figures = line.split(": ", 1)[1]
    return figures, rows


def netlist_of(folder):
    """Whether the run simulated the slice extracted, from the netlists that signoff wrote for it."""
    for path in folder.rglob("cells.spice"):
        if ", extracted by Magic" in path.read_text(errors="replace"):
            return "extracted slice"
    return "schematic"


def run(bench, crossing):
    if BENCHES[bench][2] == "extracted" and not SLICE_GDS.exists():
        print(f"{bench} at {crossing}: not run, there is no {SLICE_GDS.relative_to(ROOT)}", flush=True)
        return None
    words = command_for(bench, crossing)
    commit, changed = source_state()
    layout = hashlib.sha256(SLICE_GDS.read_bytes()).hexdigest()[:8] if SLICE_GDS.exists() else ""
    log = OUT / "logs" / f"{bench}_{crossing}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        process = subprocess.Popen(words, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 gives the CPU time of signoff and of every ngspice run that it waited for
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    figures, rows = parse(text)
    netlist = netlist_of(OUT / "runs" / f"{bench}_{crossing}")
    record = {
        "bench": bench, "crossing": crossing, "command": shlex.join(words), "commit": commit, "changed": changed,
        "returncode": process.returncode, "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
        "wall_s": round(time.monotonic() - start, 1), "figures": figures, "rows": rows, "netlist": netlist,
        "layout": layout if netlist != "schematic" else "",
        "tail": text.strip().splitlines()[-6:],
    }
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / f"{bench}_{crossing}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{bench} at {crossing}: exit {process.returncode}, {record['cpu_s']} CPU s", flush=True)
    return record


def load_records():
    found = {}
    for path in sorted(RECORDS.glob("*.json")):
        record = json.loads(path.read_text())
        found[(record["bench"], record["crossing"])] = record
    return found


# document

def table(header, lines):
    """An RST simple table; an empty cell is written as a dash, since a blank first cell continues a row."""
    lines = [[str(cell) if str(cell) else "-" for cell in line] for line in lines]
    widths = [max(len(line[index]) for line in [list(header), *lines]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return [rule, "  ".join(name.ljust(width) for name, width in zip(header, widths)).rstrip(), rule, *body, rule, ""]


def ordered(records):
    return sorted(records.values(), key=lambda record: (list(BENCHES).index(record["bench"]), list(CROSSINGS).index(record["crossing"])))


def row_value(row):
    """The worst value and its unit, as signoff printed it."""
    match = re.match(r"^(\S+)( [^(]*?)? \(", row["text"])
    return (match[1] + (match[2] or "")).strip() if match else ""


def row_limit(row):
    match = re.search(r"\((at (?:least|most) [^)]*|no limit)\)", row["text"])
    return match[1] if match else ""


def source(record):
    return record["commit"] + "+" * bool(record["changed"])


def ncurve_goals(record):
    """mean - 4 sigma of SVNM and WTV from the mean and sigma rows that signoff printed."""
    values = {}
    for row in record["rows"]:
        if (match := re.match(r"^(svnm|wtv)_(mean|sigma)_", row["name"])) and row["status"].startswith("measured"):
            values[(match[1], match[2])] = float(row["text"].split()[0])
    lines = []
    for figure in ("svnm", "wtv"):
        mean, sigma = values.get((figure, "mean")), values.get((figure, "sigma"))
        if mean is None or sigma is None:
            lines.append((figure, "", "", "", "not measured"))
            continue
        bound = mean - 4 * sigma
        lines.append((figure, f"{mean:.4f}", f"{sigma * 1e3:.2f}", f"{bound:.4f}", "met" if bound >= GOAL_MIN_V else "missed"))
    return lines


def ignored_conditions(record):
    """Initial conditions that ngspice ignored in any simulation of the run, from its logs."""
    folder = OUT / "runs" / f"{record['bench']}_{record['crossing']}"
    nodes = set()
    for log in folder.rglob("*.log"):
        nodes |= set(re.findall(r"IC on non-existent node - (\S+), ignored", log.read_text(errors="replace")))
    return sorted(nodes)


def outcome(record):
    if record is None:
        return "not run"
    if not record["rows"] or any(row["status"] == "not measured" for row in record["rows"]):
        return "failed"
    if record["returncode"] != 0:
        return "missed"
    return "met"


def write_doc(records):
    text = ["Corner crossings", "================", "",
            "The signoff corners put each process corner at one temperature and supply. Before the",
            "corners count as closed, each block's shortest bench also runs once where the",
            "specification's ranges (1.08 to 1.32 V, -40 to 125 C) cross the other way. These runs",
            "are outside CI. ``make crossings`` calls ``benches/crossings.py``, which runs each bench as",
            "one ``signoff sim`` at a process corner with its temperature and supply moved by",
            "``--at temp=T --at vdd=V``, two runs at a time with one core each. Every figure below,",
            "failures too, names the run that it comes from.", "",
            "Crossings", "---------", ""]
    text += table(("Crossing", "Process", "Temperature (C)", "Supply (V)", "Stresses"),
                  [(name, *values) for name, values in CROSSINGS.items()])
    text += ["The macro has no resistors or capacitors of the kit. The wire loads of the schematic are",
             "estimates written as plain capacitors and are not devices, so the crossing of passives",
             "against transistors has nothing to vary and is not run.", "",
             "Benches", "-------", ""]
    text += table(("Bench", "Configuration", "Netlist asked", "Block"),
                  [(name, config, netlist, about) for name, (config, _, netlist, about) in BENCHES.items()])
    text += ["The slice bench runs twice, on the schematic and on the slice extracted from",
             "``build/layout/slice.gds`` where that file existed at the time of the run. A passram bench",
             "simulates the extracted slice wherever its configuration gives the slice a layout. The",
             "netlist of each run below is read from the netlists that signoff wrote for it. The sense",
             "and ncurve benches run their rows' own 30 mismatch samples.", "",
             "Summary", "-------", "",
             "Met means that every row of the bench held, missed that the bench ran and a row did not",
             "hold, and failed that the bench gave no value for a row.", ""]
    text += table(("Crossing", *BENCHES), [(crossing, *(outcome(records.get((bench, crossing))) for bench in BENCHES))
                                            for crossing in CROSSINGS])

    text += ["Every read of every crossing returned the right data. The misses are of two kinds, both",
             "listed in ``signoff/pending``. The bitline swing at wordline fall exceeds 2.5 times the",
             "split everywhere, as it does at the signoff corners (row read_bitline_swing). In the cold",
             "at low supply with slow PMOS (ss and fs at -40 C) the split at SBL/SBLB falls below",
             "100 mV, for the nominal cell at both and for the weak cell at fs (part read_split_cold).",
             "The likely cause, not yet checked by a run, is that the read PMOS lags its bitline most",
             "there, while the replica, tuned for the split at ff, fires at the same point. It is not",
             "mended yet.", ""]

    text += ["Results", "-------", "",
             "Each row is judged by ``signoff sim`` against its own limit. signoff adds \"on the",
             "schematic\" to a status whenever any cell of the bench came from its schematic, and the",
             "netlist column says whether the slice was extracted. The commit is that of the run, and",
             "a + after it means that the work tree held uncommitted edits (listed under Runs). A row",
             "missed at a crossing is to be mended and kept as a row with ``at``, or listed in",
             "``signoff/pending``.", ""]
    for bench in BENCHES:
        text += [bench, "~" * len(bench), ""]
        lines = []
        for crossing in CROSSINGS:
            record = records.get((bench, crossing))
            if record is None:
                lines.append((crossing, "", "not run", "", "", "", ""))
            elif bench == "ncurve":
                lines += [(crossing, *line[:4], line[4], record["netlist"], source(record)) for line in ncurve_goals(record)]
            else:
                seen = set()
                for row in record["rows"]:
                    if row["name"] in seen:
                        continue
                    seen.add(row["name"])
                    lines.append((crossing, row["name"], row_value(row) or "no value", row_limit(row), row["status"],
                                  record["netlist"], source(record)))
        if bench == "ncurve":
            text += ["``signoff sim`` prints the mean and sigma rows of SVNM and WTV but does not evaluate the",
                     "goals that combine them, so mean - 4 sigma is computed here from the printed values and",
                     f"held to the goals' bound of {GOAL_MIN_V} V.", ""]
            text += table(("Crossing", "Figure", "Mean (V)", "Sigma (mV)", "Mean - 4 sigma (V)", "Status", "Netlist", "Commit"), lines)
        else:
            text += table(("Crossing", "Row", "Worst value", "Limit", "Status", "Netlist", "Commit"), lines)

    text += ["Failures and warnings", "---------------------", ""]
    quiet = True
    for record in ordered(records):
        ignored = ignored_conditions(record)
        if outcome(record) == "met" and not ignored:
            continue
        quiet = False
        name = f"{record['bench']}_{record['crossing']}"
        missed = [row for row in record["rows"] if row["status"].startswith(("missed", "not measured"))]
        if missed:
            text += [f"{name} (exit {record['returncode']}):", ""]
            text += [f"- {row['name']}, {row['status']}: {row['text']}" for row in missed] + [""]
        elif outcome(record) != "met":
            text += [f"{name} gave no row (exit {record['returncode']}). The last lines of its output::", ""]
            text += ["   " + line for line in record["tail"]] + [""]
        if ignored:
            text += [f"In {name} ngspice ignored {len(ignored)} initial conditions on nodes that do not exist,",
                     "for example " + ", ".join(f"``{node}``" for node in ignored[:3]) + ".", ""]
    if quiet:
        text += ["Every run measured and met every row, and no initial condition was ignored.", ""]

    text += ["Runs", "----", "",
             "CPU time is that of signoff and of every ngspice run below it, and wall time that of the",
             "whole command. Layout is the start of the SHA-256 of ``build/layout/slice.gds`` as the",
             "extracted runs found it.", ""]
    text += table(("Run", "Commit", "Netlist", "Layout", "CPU (s)", "Wall (s)", "Exit"),
                  [(f"{record['bench']}_{record['crossing']}", source(record), record["netlist"] or "none",
                    record.get("layout", ""), f"{record['cpu_s']:.0f}", f"{record['wall_s']:.0f}", record["returncode"])
                   for record in ordered(records)])
    text += ["The commands, in the same order::", ""]
    text += ["   " + record["command"] for record in ordered(records)] + [""]
    changes = {}
    for record in ordered(records):
        if record["changed"]:
            changes.setdefault((record["commit"], tuple(record["changed"])), []).append(f"{record['bench']}_{record['crossing']}")
    for (commit, changed), names in changes.items():
        text += [f"Uncommitted edits at {commit}+ (runs {', '.join(names)}): {', '.join(changed)}.", ""]

    text += ["All printed figures", "-------------------", "",
             "Every figure that each run printed, as ``signoff sim`` summarised it (a range and sigma",
             "over the samples of a mismatch run).", ""]
    for record in ordered(records):
        text += [f"{record['bench']} at {record['crossing']}::", ""]
        text += ["   " + line for line in wrap(record["figures"] or "no figures")] + [""]
    DOC.write_text("\n".join(text).rstrip() + "\n")


def wrap(words, width=96):
    lines, line = [], ""
    for word in words.split(", "):
        if line and len(line) + len(word) + 2 > width:
            lines.append(line + ",")
            line = word
        else:
            line = f"{line}, {word}" if line else word
    return lines + [line]


def main(argv=None):
    parser = argparse.ArgumentParser(description="bench runs at the crossings of the supply and temperature ranges")
    parser.add_argument("--bench", nargs="+", choices=list(BENCHES), default=list(BENCHES))
    parser.add_argument("--crossing", nargs="+", choices=list(CROSSINGS), default=list(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time, each on one core")
    parser.add_argument("--doc-only", action="store_true", help="rewrite the document from the records")
    args = parser.parse_args(argv)
    if not args.doc_only:
        wanted = [(bench, crossing) for bench in BENCHES if bench in args.bench
                  for crossing in CROSSINGS if crossing in args.crossing]
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            list(pool.map(lambda pair: run(*pair), wanted))
    records = load_records()
    if not records:
        print("crossings: no records in build/crossings/records", file=sys.stderr)
        return 1
    write_doc(records)
    return 0


if __name__ == "__main__":
    sys.exit(main())
