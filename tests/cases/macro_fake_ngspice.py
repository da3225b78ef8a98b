"""A stand-in for `ngspice -b DECK` in the macro command's tests: it writes a part's log and Q waveforms.

The part is found from the stimulus that the deck includes. MACRO_FAKE names what goes wrong in
which part, as PART:FAULT with FAULT one of crash, stopped, fallback, missed_ic, no_readback,
flip and no_clock, or stepped, which stops on a time step at reltol 2e-3 and runs through at
1e-3, or busy, which reads back right after spending 0.3 s of CPU. stepped spends 0.3 s of CPU
at each attempt too. Each run writes its start and end times (time.time) to the file span in its
folder, so that a test can see which parts ran side by side. Every log claims 100 s of analysis time plus 10 s for each earlier part in
the pattern's order, which the command must not take for its CPU time.
"""
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from passram.pattern import MACRO_PARTS, SEQUENCES, falling_inputs  # noqa: E402

VDD = 1.2


def waves(cycles, timing, flip=None):
    """Q rows at every 0.5 ns, settling 1.5 ns after each read's edge; flip = (cycle, bit) reads wrong."""
    rows = []
    end = timing.edge(len(cycles)) + 0.5
    for step in range(int(end / 0.5) + 1):
        at = step * 0.5
        word = 0
        for k, cycle in enumerate(cycles):
            if not cycle.write and at >= timing.edge(k) + 1.5:
                word = cycle.data ^ (1 << flip[1] if flip and flip[0] == k else 0)
        rows.append(" " + "  ".join(f"{x:.10e}" for x in [at * 1e-9] + [VDD * (word >> b & 1) for b in range(4)]))
    return " time  v(q0)  v(q1)  v(q2)  v(q3)\n" + "\n".join(rows) + "\n"


def spend(seconds):
    start = time.process_time()
    while time.process_time() - start < seconds:
        pass


def main():
    started = time.time()
    try:
        return part_run(Path(sys.argv[-1]).read_text())
    finally:
        Path("span").write_text(f"{started} {time.time()}\n")


def part_run(deck):
    part = re.search(r"stimulus/macro_(\w+)\.sp", deck).group(1)
    faults = dict(entry.split(":") for entry in os.environ.get("MACRO_FAKE", "").split(",") if entry)
    fault = faults.get(part)
    cpu = 100 + 10 * list(MACRO_PARTS).index(part)
    log = ["Circuit: passram macro part", "Note: Starting source stepping"]
    if fault == "fallback":
        log += ["Warning: source stepping failed", "Note: Transient op started", "Note: Transient op finished successfully"]
    if fault == "missed_ic":
        log.append("Warning : IC on non-existent node - xmac.xarr.xbit0.xslice.xc0.q, ignored")
    if fault == "crash":
        print("\n".join(log + ["Segmentation fault"]))
        return 139
    if fault in ("busy", "stepped"):
        spend(0.3)
    if fault == "stepped" and "reltol=1e-3" not in deck:
        print("\n".join(log + ["doAnalyses: TRAN:  Timestep too small; time = 3.9e-08, timestep = 6.25e-22",
                               "run simulation(s) aborted", "Total analysis time (seconds) = 40.000"]))
        return 1
    if fault == "stopped":
        print("\n".join(log + ["doAnalyses: TRAN:  Timestep too small; time = 3.1e-08, timestep = 1.25e-20",
                               "run simulation(s) aborted"]))
        return 1
    if fault != "no_readback":
        cycles = SEQUENCES[part]()
        flip = next(((k, 2) for k, c in enumerate(cycles) if not c.write), None) if fault == "flip" else None
        Path("q.txt").write_text(waves(cycles, falling_inputs(), flip))
    log.append(f"Total analysis time (seconds) = {cpu:.3f}")
    if fault != "no_clock":
        log.append("clock_mhz = 125")
    print("\n".join(log))
    return 0


if __name__ == "__main__":
    sys.exit(main())
