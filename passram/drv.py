"""Data-retention voltage of every cell of a block from its two swept states."""

import argparse
import csv
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from passram import ncurve

CELLS = 256
NODE = re.compile(r"^(?:v\()?x(\d+)\.(q|qb)\)?$")


class DrvError(ValueError):
    """A sweep file that gives no valid DRV."""


@dataclass(frozen=True)
class Sweep:
    vdda: np.ndarray
    q: np.ndarray      # level by cell
    qb: np.ndarray


@dataclass(frozen=True)
class Cell:
    index: int
    drv1: float | None
    drv0: float | None

    def drv(self, floor):
        # an unswitched state stands at the sweep's lowest level
        return max(floor if value is None else value for value in (self.drv1, self.drv0))


def read_table(path, cells=CELLS):
    """Rows of a wrdata file with vector names, VDDA and each cell's Q and QB."""
    try:
        names, table = ncurve.read_rows(path)
    except ncurve.NcurveError as error:
        raise DrvError(str(error)) from None
    if names is None:
        raise DrvError(f"{path}: no line of vector names")

    columns = {}
    for column, name in enumerate(names):
        match = NODE.match(name.lower())
        if match:
            columns[(int(match.group(1)), match.group(2))] = column
    found = sorted({index for index, _ in columns})
    if found != list(range(cells)) or len(columns) != 2 * cells:
        raise DrvError(f"{path}: Q and QB of {len(found)} cells, not of cells 0 to {cells - 1}")
    level = [column for column, name in enumerate(names) if name.lower() in ("vdda", "v(vdda)")]
    if not level:
        raise DrvError(f"{path}: no VDDA column")

    q = table[:, [columns[(n, "q")] for n in range(cells)]]
    qb = table[:, [columns[(n, "qb")] for n in range(cells)]]
    return Sweep(table[:, level[0]], q, qb)


def read_sweep(path, cells=CELLS):
    """The rows of a falling VDDA sweep, highest level first, from a file in either order."""
    rows = read_table(path, cells)
    steps = np.diff(rows.vdda)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise DrvError(f"{path}: VDDA is not monotonic")
    order = np.argsort(-rows.vdda)
    return Sweep(rows.vdda[order], rows.q[order], rows.qb[order])


def switching_levels(sweep, stored):
    """The VDDA at which each cell loses the stored bit as VDDA falls, or None.

    The cell has switched at the first level where the node that stored 0 is
    above the one that stored 1. We take the midpoint between that level and
    the last level held, so the figure is within half a step of the switch.
    """
    held = (sweep.q - sweep.qb) if stored == 1 else (sweep.qb - sweep.q)
    start = sweep.vdda[0]
    lost = np.flatnonzero(held[0] < 0.5 * start)
    if lost.size:
        raise DrvError(
            f"state {stored}: cell {lost[0]} does not hold {stored} at the first level "
            f"({held[0, lost[0]] * 1e3:.1f} mV at VDDA {start * 1e3:.1f} mV)")

    levels = []
    for cell in range(held.shape[1]):
        switched = np.flatnonzero(held[:, cell] < 0)
        if switched.size:
            k = switched[0]
            levels.append(0.5 * (sweep.vdda[k - 1] + sweep.vdda[k]))
        else:
            levels.append(None)
    return levels


def cell_figures(sweep1, sweep0):
    # a transient's time steps differ between the states, but both ramps span the same levels
    for end in (0, -1):
        if abs(sweep1.vdda[end] - sweep0.vdda[end]) > 1e-6:
            raise DrvError("the two states were swept between different VDDA levels")
    drv1 = switching_levels(sweep1, 1)
    drv0 = switching_levels(sweep0, 0)
    return [Cell(n, drv1[n], drv0[n]) for n in range(len(drv1))]


def block_figures(cells, floor):
    """Block figures in mV.

    A cell that keeps both states to the end of the sweep enters the worst,
    mean and sigma at the sweep's lowest level, an upper bound on its DRV, so
    it is counted in unswitched_cells and never dropped.
    """
    drv = np.array([cell.drv(floor) for cell in cells]) * 1e3
    figures = {
        "worst_mv": float(drv.max()),
        "worst_cell": int(drv.argmax()),
        "mean_mv": float(drv.mean()),
        "sigma_mv": float(drv.std(ddof=1)),
        "unswitched_cells": sum(cell.drv1 is None and cell.drv0 is None for cell in cells),
        "cells": len(cells),
    }
    for state in ("drv1", "drv0"):
        switched = [getattr(cell, state) for cell in cells if getattr(cell, state) is not None]
        figures[f"{state}_switched"] = len(switched)
        figures[f"{state}_mean_mv"] = float(np.mean(switched)) * 1e3 if switched else float(floor) * 1e3
    return figures


def write_cells(path, cells, floor):
    def millivolts(value):
        return "" if value is None else f"{value * 1e3:.2f}"

    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["index", "drv1_mv", "drv0_mv", "drv_mv"])
        for cell in cells:
            unswitched = cell.drv1 is None and cell.drv0 is None
            drv = None if unswitched else cell.drv(floor)
            writer.writerow([cell.index, millivolts(cell.drv1), millivolts(cell.drv0), millivolts(drv)])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m passram.drv",
        description="Print a block's DRV figures and write drv_cells.csv.")
    parser.add_argument("state1", help="wrdata sweep with every cell storing 1 at its first level")
    parser.add_argument("state0", help="the same sweep with every cell storing 0")
    parser.add_argument("--cells", type=int, default=CELLS)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder, where relative files are read and drv_cells.csv is written")
    arguments = parser.parse_args(argv)

    try:
        sweeps = [read_sweep(os.path.join(arguments.dir, path), arguments.cells)
                  for path in (arguments.state1, arguments.state0)]
        cells = cell_figures(*sweeps)
    except (OSError, DrvError) as error:
        print(f"drv: {error}", file=sys.stderr)
        return 1

    floor = float(sweeps[0].vdda[-1])
    write_cells(os.path.join(arguments.dir, "drv_cells.csv"), cells, floor)
    for name, value in block_figures(cells, floor).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for cell in cells:
        if cell.drv1 is None and cell.drv0 is None:
            print(f"drv: cell {cell.index} kept both states down to {floor * 1e3:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
