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


def write(name, points):
    lines = [" time              v(q0)             v(q1)             v(q2)             v(q3)"]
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
    header_only = (HERE / "readback_good.txt").read_text().splitlines()
    (HERE / "readback_no_q3.txt").write_text(
        "\n".join(line.rsplit(None, 1)[0] for line in header_only) + "\n")
