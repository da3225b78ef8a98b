"""Write the DRV reader's test inputs into tests/cases/drv/.

Run from anywhere: python3 tests/cases/drv/make_cases.py
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent

# VDDA from 400 mV down to 20 mV in 10 mV steps
LEVELS = [round(0.4 - 0.01 * k, 3) for k in range(39)]

# first level at which each cell has lost its state, None where it keeps it
STATE1_LOST = [0.15, None, None, 0.12]
STATE0_LOST = [0.08, 0.20, None, 0.17]


def nodes(vdda, stored, lost):
    """Q and QB of one cell that stored a bit, flipped below its lost level."""
    if lost is not None and vdda <= lost + 1e-9:
        stored = 1 - stored
    if lost is None:
        # keeps its state as the two nodes merge towards the end of the sweep
        split = 0.9 * vdda * vdda / LEVELS[0]
    else:
        split = 0.9 * vdda
    high, low = 0.5 * vdda + 0.5 * split, 0.5 * vdda - 0.5 * split
    return (high, low) if stored == 1 else (low, high)


def table(stored, lost, cells=None):
    cells = range(len(lost)) if cells is None else cells
    names = ["time", "vdda"] + [f"x{n}.{node}" for n in range(len(cells)) for node in ("q", "qb")]
    rows = []
    for k, vdda in enumerate(LEVELS):
        values = [k * 1e-3, vdda]
        for n in cells:
            values.extend(nodes(vdda, stored, lost[n]))
        rows.append(values)
    return names, rows


def text(names, rows):
    # ngspice 45 wrdata with wr_singlescale and wr_vecnames
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def write(name, names, rows):
    (HERE / name).write_text(text(names, rows))


if __name__ == "__main__":
    write("state1.data", *table(1, STATE1_LOST))
    write("state0.data", *table(0, STATE0_LOST))

    names, rows = table(1, STATE1_LOST)
    write("state1_rising.data", names, rows[::-1])

    # cells 0 and 1 exchanged, so the worst cell moves from index 1 to 0
    write("state1_swapped.data", *table(1, STATE1_LOST, cells=[1, 0, 2, 3]))
    write("state0_swapped.data", *table(0, STATE0_LOST, cells=[1, 0, 2, 3]))

    # cell 3 already holds 0 at the first level of the state 1 sweep
    write("state1_wrong_start.data", *table(1, STATE1_LOST[:3] + [0.5]))

    write("state1_three_cells.data", *table(1, STATE1_LOST, cells=[0, 1, 2]))

    good = text(*table(1, STATE1_LOST))
    # cut in the middle of a line, as a run stopped while writing
    (HERE / "state1_truncated.data").write_text(good[: len(good) // 2 + 40])
    lines = good.splitlines(keepends=True)
    lines[20] = lines[20].replace("e-01", "e-0l", 1)
    (HERE / "state1_garbled.data").write_text("".join(lines))
