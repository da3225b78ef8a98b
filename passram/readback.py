"""Compare the Q waveforms of a macro run with the words its reads must return."""
import argparse
import os
import sys

import numpy as np

from passram.pattern import BITS, SEQUENCES, Timing


class ReadbackError(ValueError):
    pass


def read_waves(path, bits=BITS, extra=()):
    """Time and Q columns (then the `extra` vectors) from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ReadbackError(f"cannot read {path}: {error}") from error
    names = [name.lower() for name in header]
    wanted = ["time"] + [f"v(q{b})" for b in range(bits)] + [f"v({name})" for name in extra]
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


def rising_crossing(time, wave, level, start, stop):
    """First time in [start, stop] at which wave rises through level, interpolated; None if it does not."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        return None
    first = max(inside[0] - 1, 0)
    for k in range(first, inside[-1]):
        if wave[k] < level <= wave[k + 1] and time[k + 1] >= start:
            return time[k] + (level - wave[k]) / (wave[k + 1] - wave[k]) * (time[k + 1] - time[k])
    return None


def clock_to_q(time, q, clock, cycles, timing, vdd):
    """Clock-to-Q of every bit that a read moves, from CLK at half the supply to Q at half the supply.

    Returns {(cycle, bit): seconds}. A bit whose Q already holds the word's level at the clock
    edge has no transition and no entry; a bit that should move and does not fails.
    """
    half = vdd / 2
    times = {}
    for k, cycle in enumerate(cycles):
        if cycle.write:
            continue
        edge = timing.edge(k) * 1e-9
        window = timing.period_ns / 2 * 1e-9
        clocked = rising_crossing(time, clock, half, edge - window, edge + window)
        if clocked is None:
            raise ReadbackError(f"no rising clock edge near read {k} at {edge:.3e} s")
        sampled = (timing.edge(k) + timing.sample_ns) * 1e-9
        for b in range(q.shape[1]):
            want = bool(cycle.data >> b & 1)
            if (np.interp(clocked, time, q[:, b]) > half) == want:
                continue
            wave = q[:, b] if want else -q[:, b]
            moved = rising_crossing(time, wave, half if want else -half, clocked, sampled)
            if moved is None:
                raise ReadbackError(f"Q{b} does not reach the read level within read {k}")
            times[(k, b)] = moved - clocked
    return times


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("wave")
    parser.add_argument("--sequence", choices=sorted(SEQUENCES), default="checkerboard")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--clock-to-q", action="store_true", help="also print each read's clock-to-Q (needs v(clk))")
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    cycles = SEQUENCES[args.sequence]()
    try:
        table = read_waves(args.wave, extra=("clk",) if args.clock_to_q else ())
        time, q = table[0], table[1][:, :BITS]
        errors, checked = check(time, q, cycles, Timing(), vdd)
        delays = clock_to_q(time, q, table[1][:, BITS], cycles, Timing(), vdd) if args.clock_to_q else {}
    except ReadbackError as error:
        print(f"readback: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {errors}")
    print(f"bits_checked = {checked}")
    for (k, b), delay in sorted(delays.items()):
        print(f"clock_to_q_cycle{k}_bit{b}_ns = {delay * 1e9:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
