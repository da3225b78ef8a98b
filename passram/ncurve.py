"""N-curve figures of a 6T cell from a swept inner node.

We follow Section III of "Failure Analysis for Ultra Low Power Nano-CMOS SRAM
Under Process Variations" (Singh, Mathew, Pradhan and Mohanty). The wordline
and both bitlines sit at the supply and the node that stores 0 is swept past
both rails. I is the current that the sweep source drives into the node, so it
is negative below A, positive from A to B, negative from B to C and positive
above C. With the zero crossings A < B < C:

    SVNM = V_B - V_A            SINM = max I on (A, B), positive
    WTV  = V_C - V_B            WTI  = min I on (B, C), negative
    SPNM = integral of I dV from A to B, positive
    WTP  = integral of I dV from B to C, negative

Crossings are linearly interpolated between samples and the integrals are
trapezoidal between the interpolated crossings. Voltages are in V, currents
in A and the power figures in V*A. The paper writes SPNM and WTP as an
average of I*V over the samples; we take the plain integral of I dV, which
is the area under the curve that the paper describes.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np


class NcurveError(ValueError):
    """A sweep that gives no valid N-curve."""


class TruncatedFileError(NcurveError):
    pass


class GarbledFileError(NcurveError):
    pass


class CrossingError(NcurveError):
    pass


@dataclass(frozen=True)
class Ncurve:
    a: float
    b: float
    c: float
    svnm: float
    sinm: float
    wtv: float
    wti: float
    spnm: float
    wtp: float

    def figures(self):
        return {
            "va": self.a,
            "vb": self.b,
            "vc": self.c,
            "svnm": self.svnm,
            "sinm": self.sinm,
            "wtv": self.wtv,
            "wti": self.wti,
            "spnm": self.spnm,
            "wtp": self.wtp,
        }


def read_rows(path):
    """The vector names (None where the file has none) and the rows of a wrdata file.

    With wr_vecnames the first line holds the names. A short last line is a cut-off file, and
    any other short, non-numeric or infinite line a garbled one.
    """
    with open(path, encoding="ascii", errors="replace") as stream:
        text = stream.read()

    if not text.strip():
        raise TruncatedFileError(f"{path}: the file is empty")
    if not text.endswith("\n"):
        raise TruncatedFileError(f"{path}: the last line is cut off")

    lines = [line for line in text.splitlines() if line.strip()]
    names = None
    try:
        float(lines[0].split()[0])
    except ValueError:
        names = lines[0].split()
        lines = lines[1:]

    rows = []
    width = len(lines[0].split()) if lines else 0
    for number, line in enumerate(lines, start=2 if names else 1):
        fields = line.split()
        if len(fields) != width:
            if number == len(lines) + (1 if names else 0):
                raise TruncatedFileError(
                    f"{path}: line {number} has {len(fields)} columns, not {width}")
            raise GarbledFileError(
                f"{path}: line {number} has {len(fields)} columns, not {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise GarbledFileError(f"{path}: line {number} is not numeric: {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise GarbledFileError(f"{path}: line {number} holds nan or inf")
        rows.append(values)

    if len(rows) < 3:
        raise TruncatedFileError(f"{path}: only {len(rows)} sweep points")
    if names is not None and len(names) != width:
        raise GarbledFileError(f"{path}: {len(names)} names over {width} columns")
    return names, np.array(rows)


def read_wrdata(path):
    """Return the scale and the vectors of a file written by ngspice's wrdata.

    ngspice 45 writes one row a sweep point. By default every vector takes
    two columns, its scale and its value, so two vectors give four columns.
    With wr_singlescale the scale is written once.
    """
    _, table = read_rows(path)
    width = table.shape[1]
    if width < 2:
        raise GarbledFileError(f"{path}: one column, so no vector beside the scale")
    scale = table[:, 0]

    # pairs of scale and value unless every even column repeats the scale
    paired = width % 2 == 0 and all(
        np.array_equal(table[:, column], scale) for column in range(2, width, 2))
    if paired:
        vectors = [table[:, column] for column in range(1, width, 2)]
    else:
        vectors = [table[:, column] for column in range(1, width)]

    steps = np.diff(scale)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise GarbledFileError(f"{path}: the sweep voltage is not monotonic")

    return scale, vectors


def crossings(voltage, current):
    """Voltages where the current changes sign, linearly interpolated.

    A sample that is exactly zero counts once, also at either end of the
    sweep, where the curve has no sample beyond it.
    """
    found = []
    last = len(current) - 1
    for k in range(last):
        i0, i1 = current[k], current[k + 1]
        if i0 == 0.0:
            if k == 0 or current[k - 1] * i1 < 0:
                found.append(voltage[k])
        elif i0 * i1 < 0:
            found.append(voltage[k] - i0 * (voltage[k + 1] - voltage[k]) / (i1 - i0))
    if current[last] == 0.0:
        found.append(voltage[last])
    return found


def _segment(voltage, current, start, stop):
    """The curve from start to stop, with zero current at both ends."""
    inside = (voltage > start) & (voltage < stop)
    v = np.concatenate(([start], voltage[inside], [stop]))
    i = np.concatenate(([0.0], current[inside], [0.0]))
    return v, i


def _trapezoid(v, i):
    return float(np.sum((i[1:] + i[:-1]) * np.diff(v)) / 2)


def extract(voltage, current):
    """A, B, C and the six figures of one N-curve, swept either way."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.ndim != 1 or len(voltage) < 3:
        raise NcurveError("voltage and current must be equal 1-D sweeps of 3 points or more")
    if voltage[0] > voltage[-1]:
        voltage = voltage[::-1]
        current = current[::-1]
    if not np.all(np.diff(voltage) > 0):
        raise NcurveError("the sweep voltage is not monotonic")

    points = crossings(voltage, current)
    if len(points) != 3:
        shown = ", ".join(f"{point:.4f} V" for point in points) or "none"
        raise CrossingError(f"{len(points)} zero crossings ({shown}), an N-curve has 3")
    a, b, c = points

    read_v, read_i = _segment(voltage, current, a, b)
    write_v, write_i = _segment(voltage, current, b, c)
    sinm = float(np.max(read_i))
    wti = float(np.min(write_i))
    if sinm <= 0 or wti >= 0:
        raise CrossingError(
            "the current is negative between A and B or positive between B and C, "
            "so it is not the current into the node")

    return Ncurve(
        a=a, b=b, c=c,
        svnm=b - a, sinm=sinm,
        wtv=c - b, wti=wti,
        spnm=_trapezoid(read_v, read_i),
        wtp=_trapezoid(write_v, write_i),
    )


def value_at(voltage, values, point):
    """A vector linearly interpolated at one sweep voltage."""
    voltage = np.asarray(voltage, dtype=float)
    values = np.asarray(values, dtype=float)
    if voltage[0] > voltage[-1]:
        voltage = voltage[::-1]
        values = values[::-1]
    return float(np.interp(point, voltage, values))


def _figures(path, suffix, read_current):
    voltage, vectors = read_wrdata(path)
    try:
        curve = extract(voltage, vectors[0])
    except NcurveError as error:
        raise type(error)(f"{path}: {error}") from None
    figures = {name + suffix: value for name, value in curve.figures().items()}
    if read_current:
        if len(vectors) < 2:
            raise GarbledFileError(f"{path}: no read current beside the node current")
        # at A the sweep source carries no current, so the cell sits in its own read state
        figures["iread" + suffix] = value_at(voltage, vectors[1], curve.a)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m passram.ncurve",
        description="Print N-curve figures of wrdata sweeps as 'name = value' lines.")
    parser.add_argument(
        "--read-current", action="store_true",
        help="the second vector of each file is the bitline current, printed as iread at A")
    parser.add_argument(
        "files", nargs="+", metavar="FILE[:SUFFIX]",
        help="a sweep of node voltage and current into the node; SUFFIX follows every "
             "name printed for it; a relative FILE is looked up in $SIGNOFF_DIR when set")
    arguments = parser.parse_args(argv)

    # every file is read before anything is printed, so a failed half prints no figure
    figures = {}
    try:
        for entry in arguments.files:
            path, _, suffix = entry.partition(":")
            if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
                path = os.path.join(os.environ["SIGNOFF_DIR"], path)
            figures.update(_figures(path, suffix, arguments.read_current))
    except (OSError, NcurveError) as error:
        print(f"ncurve: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
