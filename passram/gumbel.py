"""Worst-case data-retention voltage of larger instances from DRV block maxima.

We follow Sections 2 and 3 of "Statistical Analysis of Temperature Dependence
of Worst Case SRAM Data Retention Voltage Using Extreme Value Theory"
(Mizutani, Takeuchi, Saraya, Kobayashi and Hiramoto). One drv run is one
block of 256 cells, and its worst cell is one block maximum x. The maxima of
independent blocks follow a Gumbel distribution

    G(x) = exp(-exp(-(x - mu) / b))

so the worst of N blocks stays below x_N with probability p = 0.999 where
G(x_N)^N = p, that is

    x_N = mu - b ln(-ln(p) / N).

mu and b come from a maximum-likelihood fit, with their covariance from the
observed information and the interval of x_N by the delta method. The
method of moments (b = s sqrt(6) / pi, mu = m - gamma b for the maxima's mean
m and sample sigma s) gives x_N = m + 0.7797 s (ln N + 6.330). A
generalised extreme-value fit gives the shape xi (scipy's genextreme has
c = -xi), and a Gaussian fit of every cell's DRV gives the 99.9% worst of
256 N cells for comparison.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, stats

EULER_GAMMA = 0.5772156649015329
PROBABILITY = 0.999
Z95 = stats.norm.ppf(0.975)

BLOCK_CELLS = 256
MINIMUM_BLOCKS = 8
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SURVEY_BLOCKS = 8
FIT_BLOCKS = 64
FIT_TEMPERATURES = (-40.0, 27.0, 125.0)
INSTANCES = ((1, "256 bit"), (16, "4 kbit"), (256, "64 kbit"), (4096, "1 Mbit"))

# signoff sim --out OUT leaves run K of BENCH at CORNER in OUT/spec/BENCH/CORNER_sample_K,
# or in OUT/spec/BENCH/CORNER_temp_T_sample_K under --at temp=T (T as -40.0), with the deck
# (run.sp), ngspice's output (run.log), the post script's output (post.log) and the files that
# the run writes. Sample K runs with seed K.
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z]+)(?:_temp_(?P<temperature>-?[0-9]+(?:\.[0-9]+)?))?_sample_(?P<sample>[0-9]+)$")
PRINTED = re.compile(r"^\s*(worst_mv|mean_mv|unswitched_cells)\s*=\s*(\S+)\s*$")
CELLS_HEADER = ["index", "drv1_mv", "drv0_mv", "drv_mv"]

# The drv bench ramps VDDA down to 0 and counts a cell that keeps both states at that level.
SWEEP_FLOOR_MV = 0.0

# the printed figures and the cells file (0.01 mV) may differ by their rounding
TOLERANCE_MV = 0.01


class GumbelError(ValueError):
    """Input that gives no valid fit."""


def _maxima(values, least=MINIMUM_BLOCKS):
    x = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.size < least:
        raise GumbelError(f"{x.size} block maxima, at least {least} are needed")
    if not np.all(np.isfinite(x)):
        raise GumbelError("a block maximum is not a finite number")
    if np.ptp(x) <= 0:
        raise GumbelError("every block maximum is the same, so the spread is unknown")
    return x


@dataclass(frozen=True)
class Gumbel:
    location: float
    scale: float
    covariance: np.ndarray | None = None

    def worst(self, blocks, probability=PROBABILITY):
        return self.location - self.scale * math.log(-math.log(probability) / blocks)

    def worst_interval(self, blocks, probability=PROBABILITY):
        """The 95% interval of worst() by the delta method."""
        if self.covariance is None:
            raise GumbelError("a moments fit has no covariance")
        gradient = np.array([1.0, -math.log(-math.log(probability) / blocks)])
        half = Z95 * math.sqrt(gradient @ self.covariance @ gradient)
        centre = self.worst(blocks, probability)
        return centre - half, centre + half

    def parameter_intervals(self):
        half = Z95 * np.sqrt(np.diag(self.covariance))
        return ((self.location - half[0], self.location + half[0]),
                (self.scale - half[1], self.scale + half[1]))


# method of moments

def moments_fit(maxima):
    x = _maxima(maxima)
    m, s = x.mean(), x.std(ddof=1)
    scale = s * math.sqrt(6) / math.pi
    return Gumbel(location=m - EULER_GAMMA * scale, scale=scale)


def moments_factor(blocks, probability=PROBABILITY):
    """k in x_N = m + k s, 0.7797 (ln N + 6.330)."""
    scale = math.sqrt(6) / math.pi
    return scale * (math.log(blocks) - math.log(-math.log(probability)) - EULER_GAMMA)


# maximum likelihood

def gumbel_log_likelihood(x, location, scale):
    z = (x - location) / scale
    return -x.size * math.log(scale) - np.sum(z) - np.sum(np.exp(-z))


def gumbel_information(x, location, scale):
    """Observed information, minus the Hessian of the log-likelihood in (mu, b)."""
    n = x.size
    z = (x - location) / scale
    e = np.exp(-z)
    mu_mu = np.sum(e) / scale**2
    mu_b = (np.sum(1 - e) + np.sum(z * e)) / scale**2
    b_b = (-n + 2 * np.sum(z * (1 - e)) + np.sum(z**2 * e)) / scale**2
    return np.array([[mu_mu, mu_b], [mu_b, b_b]])


def ml_fit(maxima):
    x = _maxima(maxima)

    # The likelihood equations reduce to one in b:
    #   b = mean(x) - sum(x exp(-x/b)) / sum(exp(-x/b)),  mu = -b ln(mean(exp(-x/b)))
    # x is shifted by its least value so that exp() cannot overflow.
    shifted = x - x.min()

    def weights(b):
        return np.exp(-shifted / b)

    def scale_equation(b):
        w = weights(b)
        return b - shifted.mean() + np.sum(shifted * w) / np.sum(w)

    s = x.std(ddof=1)
    low, high = 1e-3 * s, 10 * s
    if scale_equation(low) * scale_equation(high) > 0:
        raise GumbelError("the likelihood equation for the scale has no root")
    scale = optimize.brentq(scale_equation, low, high, xtol=1e-12 * s, maxiter=200)
    location = x.min() - scale * math.log(np.mean(weights(scale)))

    information = gumbel_information(x, location, scale)
    if np.linalg.det(information) <= 0 or information[0, 0] <= 0:
        raise GumbelError("the observed information is not positive definite")
    return Gumbel(location, scale, np.linalg.inv(information))


# generalised extreme value

@dataclass(frozen=True)
class ExtremeValueShape:
    xi: float
    low: float
    high: float

    @property
    def gumbel(self):
        return self.low <= 0 <= self.high


def _hessian(function, point, steps):
    size = len(point)
    hessian = np.empty((size, size))
    for i in range(size):
        for j in range(size):
            def at(di, dj):
                shifted = np.array(point, dtype=float)
                shifted[i] += di * steps[i]
                shifted[j] += dj * steps[j]
                return function(shifted)
            hessian[i, j] = (at(1, 1) - at(1, -1) - at(-1, 1) + at(-1, -1)) / (4 * steps[i] * steps[j])
    return hessian


def gev_shape(maxima):
    """xi of a GEV fit with its 95% Wald interval from the observed information."""
    x = _maxima(maxima)
    start = ml_fit(x)

    def negative_log_likelihood(theta):
        xi, location, scale = theta
        if scale <= 0:
            return np.inf
        return -np.sum(stats.genextreme.logpdf(x, -xi, loc=location, scale=scale))

    c, location, scale = stats.genextreme.fit(x, 0.0, loc=start.location, scale=start.scale)
    theta = np.array([-c, location, scale])
    if not np.isfinite(negative_log_likelihood(theta)):
        raise GumbelError("the GEV fit ended outside the support of the maxima")
    if negative_log_likelihood(theta) > -gumbel_log_likelihood(x, start.location, start.scale) + 1e-6:
        raise GumbelError("the GEV fit is worse than the Gumbel fit it contains")

    # Steps of 1e-3 in xi and of 1e-3 b in mu and b keep the central differences
    # well inside the support, where the log-likelihood is smooth.
    information = _hessian(negative_log_likelihood, theta, np.array([1e-3, 1e-3 * scale, 1e-3 * scale]))
    covariance = np.linalg.inv(information)
    if not covariance[0, 0] > 0:
        raise GumbelError("the GEV fit has no positive variance of its shape")
    half = Z95 * math.sqrt(covariance[0, 0])
    return ExtremeValueShape(theta[0], theta[0] - half, theta[0] + half)


# Gaussian per cell

@dataclass(frozen=True)
class Gaussian:
    mean: float
    sigma: float

    def worst(self, cells, probability=PROBABILITY):
        """The value that every one of `cells` cells stays below with `probability`."""
        tail = -math.expm1(math.log(probability) / cells)
        return self.mean + stats.norm.isf(tail) * self.sigma


def gaussian_fit(drv):
    x = np.asarray(drv, dtype=float)
    if x.ndim != 1 or x.size < 2 * BLOCK_CELLS or not np.all(np.isfinite(x)):
        raise GumbelError("the Gaussian fit needs the finite DRV of at least two blocks")
    return Gaussian(x.mean(), x.std(ddof=1))


# probability plot

def probability_plot(maxima):
    """Reduced variate -ln(-ln p) and sorted maxima, with Gringorten's positions p = (i - 0.44) / (n + 0.12)."""
    x = np.sort(_maxima(maxima))
    i = np.arange(1, x.size + 1)
    p = (i - 0.44) / (x.size + 0.12)
    return -np.log(-np.log(p)), x


# run folders

@dataclass(frozen=True)
class Block:
    folder: Path
    corner: str
    temperature: float | None
    sample: int
    worst_mv: float
    drv_mv: np.ndarray
    rerun: bool = False    # run again with the trapezoidal rule after a time-step stop (rerun.txt)


def floored(drv_mv):
    return np.where(np.isnan(drv_mv), SWEEP_FLOOR_MV, drv_mv)


def read_cells(path):
    """drv_mv of every cell in a drv_cells.csv, NaN for a cell in which neither state switched."""
    lines = Path(path).read_text().splitlines()
    if lines and [field.strip() for field in lines[0].split(",")] == CELLS_HEADER:
        lines = lines[1:]
    indices, drv = [], []
    for number, line in enumerate(lines, 1):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 4:
            raise GumbelError(f"{path}: line {number} has {len(fields)} fields, not 4")
        try:
            indices.append(int(fields[0]))
            drv1, drv0, both = (float(field) if field else math.nan for field in fields[1:])
        except ValueError:
            raise GumbelError(f"{path}: line {number} is not numbers: {line!r}") from None
        if math.isnan(drv1) and math.isnan(drv0):
            consistent = math.isnan(both)
        elif math.isnan(drv1) or math.isnan(drv0):
            consistent = both >= np.fmax(drv1, drv0) - TOLERANCE_MV
        else:
            consistent = abs(both - max(drv1, drv0)) <= TOLERANCE_MV
        if not consistent:
            raise GumbelError(f"{path}: line {number} gives a drv_mv that is not the larger state's")
        drv.append(both)
    if sorted(indices) != list(range(min(indices, default=0), min(indices, default=0) + BLOCK_CELLS)):
        raise GumbelError(f"{path}: {len(indices)} cells, not indices of {BLOCK_CELLS} distinct cells")
    return np.array(drv)


def read_printed(path):
    """worst_mv, mean_mv and unswitched_cells as the drv bench printed them, each exactly once."""
    printed = {}
    for line in Path(path).read_text().splitlines():
        if match := PRINTED.match(line):
            printed.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in ("worst_mv", "mean_mv", "unswitched_cells"):
        values = printed.get(name, [])
        if len(values) != 1:
            raise GumbelError(f"{path}: {name} printed {len(values)} times, not once")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise GumbelError(f"{path}: {name} is not a number: {values[0]!r}") from None
    return figures


def read_block(folder):
    folder = Path(folder)
    match = RUN_FOLDER.match(folder.name)
    if not match:
        raise GumbelError(f"{folder}: not a signoff run folder name")
    for name in ("post.log", "drv_cells.csv"):
        if not (folder / name).is_file():
            raise GumbelError(f"{folder}: no {name}")
    printed = read_printed(folder / "post.log")
    drv_mv = read_cells(folder / "drv_cells.csv")
    if np.all(np.isnan(drv_mv)):
        raise GumbelError(f"{folder}: no cell switched in either state")
    worst_mv = printed["worst_mv"]
    if abs(worst_mv - np.nanmax(drv_mv)) > TOLERANCE_MV:
        raise GumbelError(f"{folder}: worst_mv {worst_mv} disagrees with the cells' largest DRV {np.nanmax(drv_mv)}")
    if abs(printed["mean_mv"] - np.mean(floored(drv_mv))) > TOLERANCE_MV:
        raise GumbelError(f"{folder}: mean_mv {printed['mean_mv']} disagrees with the cells' mean DRV")
    if printed["unswitched_cells"] != np.count_nonzero(np.isnan(drv_mv)):
        raise GumbelError(f"{folder}: unswitched_cells {printed['unswitched_cells']:g} disagrees with the cells file")
    temperature = match.group("temperature")
    return Block(folder, match.group("corner"), None if temperature is None else float(temperature),
                 int(match.group("sample")), worst_mv, drv_mv, (folder / "rerun.txt").is_file())


def find_blocks(root):
    folders = sorted(path for path in Path(root).glob("*/spec/drv/*") if path.is_dir())
    return [read_block(folder) for folder in folders]


def _check_samples(blocks, count, what):
    samples = sorted(block.sample for block in blocks)
    if samples != list(range(1, count + 1)):
        raise GumbelError(f"{what}: blocks {samples}, not exactly samples 1 to {count}")


def survey(blocks):
    """Block maxima of the corner survey by corner, and the corner whose mean maximum is highest."""
    by_corner = {}
    for block in blocks:
        if block.temperature is None:
            by_corner.setdefault(block.corner, []).append(block)
    if sorted(by_corner) != sorted(CORNERS):
        raise GumbelError(f"survey corners {sorted(by_corner)}, not {sorted(CORNERS)}")
    maxima, rerun = {}, {}
    for corner in CORNERS:
        _check_samples(by_corner[corner], SURVEY_BLOCKS, f"survey at {corner}")
        maxima[corner] = np.array([block.worst_mv for block in by_corner[corner]])
        rerun[corner] = sum(block.rerun for block in by_corner[corner])
    worst = max(CORNERS, key=lambda corner: maxima[corner].mean())
    return maxima, worst, rerun


def temperature_blocks(blocks, corner):
    by_temperature = {}
    for block in blocks:
        if block.temperature is not None:
            if block.corner != corner:
                raise GumbelError(f"{block.folder}: run at {block.corner}, not at the survey's worst corner {corner}")
            by_temperature.setdefault(block.temperature, []).append(block)
    if sorted(by_temperature) != sorted(FIT_TEMPERATURES):
        raise GumbelError(f"temperatures {sorted(by_temperature)}, not {sorted(FIT_TEMPERATURES)}")
    for temperature, group in by_temperature.items():
        _check_samples(group, FIT_BLOCKS, f"{corner} at {temperature:g} C")
    return {temperature: by_temperature[temperature] for temperature in FIT_TEMPERATURES}


# report

def _interval(low, high):
    return f"{low:.1f} to {high:.1f}"


def reruns(blocks):
    samples = [str(block.sample) for block in sorted(blocks, key=lambda block: block.sample) if block.rerun]
    return (f"{len(samples)} blocks run again with the trapezoidal rule"
            + (f" (samples {', '.join(samples)})" if samples else ""))


def survey_table(maxima, worst, rerun):
    lines = ["| Corner | Blocks | Mean of maxima (mV) | Sigma of maxima (mV) | Largest (mV) | Run again |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        x = maxima[corner]
        mark = " (worst)" if corner == worst else ""
        lines.append(f"| {corner}{mark} | {x.size} | {x.mean():.1f} | {x.std(ddof=1):.1f} | {x.max():.1f} "
                     f"| {rerun[corner]} |")
    return lines


def temperature_table(corner, temperature, group):
    maxima = np.array([block.worst_mv for block in group])
    drv = np.concatenate([block.drv_mv for block in group])
    unswitched = np.count_nonzero(np.isnan(drv))
    ml = ml_fit(maxima)
    moments = moments_fit(maxima)
    shape = gev_shape(maxima)
    gaussian = gaussian_fit(floored(drv))
    location, scale = ml.parameter_intervals()
    line = "on a straight Gumbel line" if shape.gumbel else "not on a straight Gumbel line"

    lines = [f"{corner} at {temperature:g} C: {maxima.size} blocks, {drv.size} cells, "
             f"{unswitched} cells switched in neither state (taken at {SWEEP_FLOOR_MV:g} mV), "
             f"{reruns(group)}",
             f"ML Gumbel location {ml.location:.1f} mV ({_interval(*location)}), "
             f"scale {ml.scale:.2f} mV ({scale[0]:.2f} to {scale[1]:.2f})",
             f"GEV shape xi {shape.xi:.3f} ({shape.low:.3f} to {shape.high:.3f}), {line}",
             f"moments: mean of maxima {maxima.mean():.1f} mV, sigma {maxima.std(ddof=1):.2f} mV; "
             f"cells: mean {gaussian.mean:.1f} mV, sigma {gaussian.sigma:.2f} mV",
             "",
             "| Instance | Blocks | ML (mV) | ML 95% interval (mV) | Moments (mV) | Gaussian per cell (mV) |",
             "|---|---|---|---|---|---|"]
    for blocks, name in INSTANCES:
        lines.append(f"| {name} | {blocks} | {ml.worst(blocks):.1f} | {_interval(*ml.worst_interval(blocks))} "
                     f"| {moments.worst(blocks):.1f} | {gaussian.worst(BLOCK_CELLS * blocks):.1f} |")
    return lines, maxima, ml


def plot(series, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.8), dpi=100)
    for (label, maxima, ml), colour in zip(series, ("tab:blue", "tab:green", "tab:red")):
        reduced, ordered = probability_plot(maxima)
        axes.plot(reduced, ordered, "o", markersize=3, color=colour, label=label)
        line = np.array([reduced.min() - 0.3, reduced.max() + 0.3])
        axes.plot(line, ml.location + ml.scale * line, "-", linewidth=1, color=colour)
    axes.set_xlabel("Gumbel reduced variate -ln(-ln p)")
    axes.set_ylabel("block-maximum DRV (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m passram.gumbel")
    parser.add_argument("root", type=Path, help="folder that holds the signoff sim output folders")
    parser.add_argument("--corner", action="store_true", help="print only the survey's worst corner")
    parser.add_argument("--table", type=Path, help="file for the printed tables")
    parser.add_argument("--plot", type=Path, help="PNG for the Gumbel probability plot")
    arguments = parser.parse_args(argv)

    try:
        blocks = find_blocks(arguments.root)
        maxima, worst, rerun = survey(blocks)
        if arguments.corner:
            print(worst)
            return 0

        lines = [f"survey: {SURVEY_BLOCKS} blocks of {BLOCK_CELLS} cells at each corner, worst corner {worst}", ""]
        lines += survey_table(maxima, worst, rerun)
        series = []
        for temperature, group in temperature_blocks(blocks, worst).items():
            table, temperature_maxima, ml = temperature_table(worst, temperature, group)
            lines += [""] + table
            series.append((f"{worst} {temperature:g} C", temperature_maxima, ml))
    except (GumbelError, OSError) as error:
        print(f"gumbel: {error}", file=sys.stderr)
        return 1

    text = "\n".join(lines) + "\n"
    print(text, end="")
    if arguments.table:
        arguments.table.write_text(text)
    if arguments.plot:
        plot(series, arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
