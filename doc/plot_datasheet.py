"""Datasheet plots from the outputs of `signoff run signoff/passram.toml`."""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff", "sf", "fs")
ACCESS_LIMIT_NS = 5.0
ACCESS_STRETCH_NS = 2.5


class PlotError(RuntimeError):
    pass


def read_values(path):
    """Rows of values.csv as {(row, where): value}."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            if record.get("value"):
                values[(record["row"], record["where"])] = float(record["value"])
    return values


def printed_figures(folder):
    """'name = number' lines that a command bench printed, from its own log."""
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    figures = {}
    for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", log.read_text(errors="replace"), re.M):
        figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise PlotError(f"no figures printed in {log}")
    return figures


def table(path, columns):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or len(data) < 3:
        raise PlotError(f"{path}: expected {columns} columns and 3 rows or more")
    return data, path.read_text().splitlines()[0]


def plot_ncurve(folder, output):
    data, header = table(folder / "model_ncurve.txt", 2)
    points = dict(re.findall(r"([ABC]) = ([-+0-9.eE]+) V", header))
    if set(points) != {"A", "B", "C"}:
        raise PlotError(f"{folder / 'model_ncurve.txt'}: A, B and C are not in its header")
    voltage, current = data[:, 0], data[:, 1] * 1e6
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    axes.plot(voltage, current, color="tab:blue")
    axes.axhline(0, color="grey", linewidth=0.6)
    for name, value in sorted(points.items()):
        axes.plot(float(value), 0, "o", color="tab:red")
        axes.annotate(name, (float(value), 0), textcoords="offset points", xytext=(4, 6))
    axes.set_xlabel("swept node QB (V)")
    axes.set_ylabel("current into QB (uA)")
    axes.set_title("Read N-curve, nominal cell, tt (model bench)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def plot_access(values, model, output):
    simulated = [values.get(("read_access", corner)) for corner in CORNERS]
    if any(value is None for value in simulated):
        raise PlotError("values.csv lacks read_access at some corner")
    positions = np.arange(len(CORNERS))
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    axes.bar(positions - 0.2, simulated, 0.4, label="access bench, extracted slice")
    if model:
        axes.bar(positions + 0.2, [model[corner] for corner in CORNERS], 0.4, label="error model, sum of steps")
    axes.axhline(ACCESS_LIMIT_NS, color="tab:red", linestyle="--", label="limit 5 ns")
    axes.axhline(ACCESS_STRETCH_NS, color="tab:orange", linestyle=":", label="stretch 2.5 ns (tt)")
    axes.set_xticks(positions, CORNERS)
    axes.set_ylabel("CLK to Q (ns)")
    axes.set_title("Read access at each corner")
    axes.legend(fontsize=8)
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def plot_failure(folder, sae_ns, output):
    data, _ = table(folder / "model_pfail.txt", 3)
    time_ns = data[:, 0] * 1e9
    floor = 1e-30
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    axes.semilogy(time_ns, np.maximum(data[:, 1], floor), label="one bit")
    axes.semilogy(time_ns, np.maximum(data[:, 2], floor), label="256-bit array")
    axes.axhline(1e-9, color="grey", linestyle=":", label="1e-9")
    axes.axvline(sae_ns, color="tab:red", linestyle="--", label=f"replica SAE, {sae_ns:.3f} ns")
    axes.set_ylim(floor, 1)
    axes.set_xlim(0, 2 * sae_ns)
    axes.set_xlabel("SAE time after WL15 at 50% (ns)")
    axes.set_ylabel("read-failure probability")
    axes.set_title("Read failure against SAE time, tt (model bench)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff" / "passram")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    spec = args.signoff / "spec"
    try:
        values = read_values(spec / "values.csv")
        model = {corner: printed_figures(spec / "model" / corner) for corner in CORNERS}
        plot_ncurve(spec / "model" / "tt", args.out / "datasheet_ncurve.png")
        plot_access(values, {corner: model[corner]["access_ns"] for corner in CORNERS},
                    args.out / "datasheet_access.png")
        plot_failure(spec / "model" / "tt", model["tt"]["wl_sae_ns"], args.out / "datasheet_pfail.png")
    except (PlotError, KeyError, OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
