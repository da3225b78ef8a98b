"""Compare the Q waveforms of a macro run with the words its reads must return."""
import argparse
import os
import sys

import numpy as np

from passram.pattern import BITS, SEQUENCES, Timing


class ReadbackError(ValueError):
    pass


def read_waves(path, bits=BITS):
    """Time and Q columns from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ReadbackError(f"cannot read {path}: {error}") from error
    names = [name.lower() for name in header]
    wanted = ["time"] + [f"v(q{b})" for b in range(bits)]
    if any(name not in names for name in wanted):
        raise ReadbackError(f"{path}: header {header} lacks one of {wanted}")
    columns = [names.index(name) for name in wanted]
    try:
        table = np.array([[float(row[c]) for c in columns] for row in rows])
    except (ValueError, IndexError) as error:
        raise ReadbackError(f"{path}: garbled line ({error})") from error
    if len(table) < 2:
        raise ReadbackError(f"{path}: no waveform")
    return table[:, 0], table[:, 1:]


def check(time, q, cycles, timing, vdd):
    """Count the bits that differ, sampling Q at each read; returns (errors, checked)."""
    errors = checked = 0
    for k, cycle in enumerate(cycles):
        if cycle.write:
            continue
        at = (timing.edge(k) + timing.sample_ns) * 1e-9
        if at > time[-1]:
            raise ReadbackError(f"the run ends at {time[-1]:.3e} s, before read {k} is sampled at {at:.3e} s")
        for b in range(q.shape[1]):
            level = np.interp(at, time, q[:, b])
            if abs(level - vdd / 2) < 0.1 * vdd:
                errors += 1            # neither rail: counted as wrong
            elif (level > vdd / 2) != bool(cycle.data >> b & 1):
                errors += 1
            checked += 1
    return errors, checked


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("wave")
    parser.add_argument("--sequence", choices=sorted(SEQUENCES), default="checkerboard")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    try:
        time, q = read_waves(args.wave)
        errors, checked = check(time, q, SEQUENCES[args.sequence](), Timing(), vdd)
    except ReadbackError as error:
        print(f"readback: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {errors}")
    print(f"bits_checked = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
