"""Compare the swept DRV of a block's worst cells with the lowest level from which they read back."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from passram import drv  # noqa: E402

CONFIG = "benches/drv_restore.toml"
OUT = ROOT / "build" / "drv_restore"
CORNER = "tt"
SAMPLES = 2
WORST_CELLS = 3
SPACING = 0.005
OFFSETS = (-0.010, -0.005, 0.0, 0.005, 0.010)
TOLERANCE = 0.010


def simulate(bench, out, jobs, *extra):
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", str(SAMPLES),
               "-j", str(jobs), "--out", str(out), *extra]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)


def sample_of(folder):
    match = re.search(r"sample_(\d+)", folder.name)
    if not match:
        raise drv.DrvError(f"{folder}: no sample number in the folder's name")
    return int(match.group(1))


def worst_states(cells_file):
    """(cell, state, swept DRV in V) for the block's worst cells, in the state that sets their DRV."""
    with open(cells_file) as stream:
        rows = list(csv.DictReader(stream))
    if len(rows) != drv.CELLS:
        raise drv.DrvError(f"{cells_file}: {len(rows)} cells")
    ranked = sorted((row for row in rows if row["drv_mv"]), key=lambda row: -float(row["drv_mv"]))
    chosen = []
    for row in ranked[:WORST_CELLS]:
        state = 1 if row["drv1_mv"] == row["drv_mv"] else 0
        chosen.append((int(row["index"]), state, float(row["drv_mv"]) * 1e-3))
    return chosen


def read_back(folder, state):
    """The level held and whether each cell holds its stored bit after VDDA is restored."""
    rows = drv.read_table(folder / f"restore_state{state}.data")
    restored = rows.vdda[-1]
    if restored < rows.vdda.max() - 1e-6:
        raise drv.DrvError(f"{folder}: VDDA ends at {restored:.4f} V, not restored")
    split = (rows.q[-1] - rows.qb[-1]) if state == 1 else (rows.qb[-1] - rows.q[-1])
    return float(rows.vdda.min()), split > 0.5 * restored


def restore_level(results, cell, state):
    """Midpoint between the lowest level read back right, above every failing one, and the next lower level."""
    levels = sorted(results)
    right = [results[level][state][cell] for level in levels]
    if not right[-1]:
        return None, "lost at every tested level"
    k = len(levels) - 1
    while k > 0 and right[k - 1]:
        k -= 1
    if k == 0:
        return None, "read back right at every tested level"
    return 0.5 * (levels[k] + levels[k - 1]), ""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare swept DRV with restore DRV on the same samples.")
    parser.add_argument("--sweep", type=Path,
                        help="an earlier drv run at the same corner, samples and seeds, instead of a new one")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    arguments = parser.parse_args(argv)

    sweep = arguments.sweep
    if sweep is None:
        sweep = arguments.out / "sweep"
        simulate("drv", sweep, arguments.jobs)
    chosen = {}
    for folder in sorted((sweep / "spec" / "drv").glob(f"{CORNER}*sample_*")):
        if sample_of(folder) <= SAMPLES:
            chosen[sample_of(folder)] = worst_states(folder / "drv_cells.csv")
    if sorted(chosen) != list(range(1, SAMPLES + 1)):
        raise drv.DrvError(f"{sweep}: swept samples {sorted(chosen)}")

    levels = sorted({round((value + offset) / SPACING) * SPACING
                     for states in chosen.values() for _, _, value in states for offset in OFFSETS})
    restore = arguments.out / "restore"
    simulate("drv_restore", restore, arguments.jobs, "--at", "level=" + ",".join(f"{level:.4f}" for level in levels))

    results = {sample: {} for sample in chosen}
    for folder in sorted((restore / "spec" / "drv_restore").glob(f"{CORNER}*sample_*")):
        sample = sample_of(folder)
        read = {}
        for state in (1, 0):
            level, read[state] = read_back(folder, state)
        results[sample][round(level / SPACING) * SPACING] = read
    for sample in chosen:
        missing = [level for level in levels if not any(abs(level - held) < 1e-6 for held in results[sample])]
        if missing:
            raise drv.DrvError(f"sample {sample}: no restore run at {missing}")

    failures = 0
    print(f"{'sample':>6} {'cell':>4} {'state':>5} {'swept_mv':>9} {'restore_mv':>10} {'diff_mv':>8}")
    for sample, states in chosen.items():
        for cell, state, swept in states:
            restored, why = restore_level(results[sample], cell, state)
            if restored is None:
                failures += 1
                print(f"{sample:>6} {cell:>4} {state:>5} {swept * 1e3:>9.2f} {'-':>10} {'-':>8}  {why}")
                continue
            difference = restored - swept
            bad = abs(difference) > TOLERANCE
            failures += bad
            print(f"{sample:>6} {cell:>4} {state:>5} {swept * 1e3:>9.2f} {restored * 1e3:>10.2f} "
                  f"{difference * 1e3:>8.2f}{'  over 10 mV' if bad else ''}")

    print(f"drv-restore: {failures} of {sum(len(s) for s in chosen.values())} cell states "
          f"differ by more than {TOLERANCE * 1e3:.0f} mV or were not bracketed")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, subprocess.CalledProcessError, drv.DrvError) as error:
        print(f"drv-restore: {error}", file=sys.stderr)
        sys.exit(1)
