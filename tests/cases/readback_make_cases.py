"""Write the readback test inputs: Q waveforms of the short sequence in ngspice wrdata layout.

Run from the project root: python3 tests/cases/readback_make_cases.py. The outputs are generated files.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from passram.pattern import Timing, short  # noqa: E402

HERE = Path(__file__).resolve().parent
VDD = 1.2


def waves(delay_ns=1.5, flip=None):
    """Q settles delay_ns after each read edge; flip = (cycle, bit) reads that bit wrong."""
    timing = Timing()
    cycles = short()
    points = []
    word = 0
    end = timing.edge(len(cycles)) + 0.5
    steps = int(end / 0.25)
    for step in range(steps + 1):
        at = step * 0.25
        word = 0
        for k, cycle in enumerate(cycles):
            if not cycle.write and at >= timing.edge(k) + delay_ns:
                word = cycle.data
                if flip and flip[0] == k:
                    word ^= 1 << flip[1]
        points.append((at * 1e-9, [VDD * (word >> b & 1) for b in range(4)]))
    return points


def clocked_waves(delays_ns=(1.0, 1.1, 1.2, 1.3), ramp_ns=0.1):
    """CLK and Q as straight ramps between their corners: bit b of a read starts to move
    delays_ns[b] after the clock edge starts and takes ramp_ns, and the clock takes 0.05 ns."""
    timing = Timing()
    cycles = short()
    clock_corners = [(0.0, 0.0)]
    for k in range(len(cycles)):
        edge = timing.edge(k)
        clock_corners += [(edge, 0.0), (edge + 0.05, VDD), (edge + timing.high_ns, VDD),
                          (edge + timing.high_ns + 0.05, 0.0)]
    bit_corners = []
    for b in range(4):
        level, corners = 0.0, [(0.0, 0.0)]
        for k, cycle in enumerate(cycles):
            if cycle.write:
                continue
            target = VDD * (cycle.data >> b & 1)
            if target != level:
                start = timing.edge(k) + delays_ns[b]
                corners += [(start, level), (start + ramp_ns, target)]
                level = target
        bit_corners.append(corners)
    end = timing.edge(len(cycles)) + 0.5
    times = sorted({at for at, _ in clock_corners} | {at for c in bit_corners for at, _ in c} | {end})

    def at_time(corners, at):
        xs = [x for x, _ in corners]
        ys = [y for _, y in corners]
        if at >= xs[-1]:
            return ys[-1]
        for k in range(len(xs) - 1):
            if xs[k] <= at <= xs[k + 1]:
                if xs[k + 1] == xs[k]:
                    return ys[k + 1]
                return ys[k] + (ys[k + 1] - ys[k]) * (at - xs[k]) / (xs[k + 1] - xs[k])
        return ys[0]

    return [(at * 1e-9, [at_time(c, at) for c in bit_corners] + [at_time(clock_corners, at)]) for at in times]


def write(name, points, clock=False):
    lines = [" time              v(q0)             v(q1)             v(q2)             v(q3)"
             + ("             v(clk)" if clock else "")]
    for at, levels in points:
        lines.append(" " + "  ".join(f"{x:.10e}" for x in [at] + levels))
    (HERE / name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    good = waves()
    write("readback_good.txt", good)
    write("readback_flip.txt", waves(flip=(10, 2)))
    write("readback_late.txt", waves(delay_ns=7.5))
    write("readback_truncated.txt", good[: len(good) // 2])
    garbled = good[:]
    write("readback_garbled.txt", garbled)
    text = (HERE / "readback_garbled.txt").read_text().splitlines()
    text[40] = " 1.0e-08  0.0  1.2  x.y  0.0"
    (HERE / "readback_garbled.txt").write_text("\n".join(text) + "\n")
    write("readback_clock.txt", clocked_waves(), clock=True)
    write("readback_clock_stuck.txt", clocked_waves(delays_ns=(1.0, 1.1, 7.5, 1.3)), clock=True)
    header_only = (HERE / "readback_good.txt").read_text().splitlines()
    (HERE / "readback_no_q3.txt").write_text(
        "\n".join(line.rsplit(None, 1)[0] for line in header_only) + "\n")
