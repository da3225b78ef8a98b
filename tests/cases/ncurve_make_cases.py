"""Write the N-curve extractor's test inputs into tests/cases/.

Run from anywhere: python3 tests/cases/ncurve_make_cases.py
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent

# cubic N-curve, A V^-3, and its zero crossings in V
K = 2e-3
A, B, C = 0.1, 0.4, 1.0


def cubic(v):
    return K * (v - A) * (v - B) * (v - C)


def bitline(v):
    # second vector, a straight line so that its value at A is exact
    return 50e-6 - 100e-6 * v


def printed(value):
    return float(f"{value:.10e}")


def row(values):
    # ngspice 45 wrdata: "% .10e " a column, scale and value for each vector
    return "".join(f"{value: .10e} " for value in values) + "\n"


def sweep(start, step, count):
    return [printed(start + n * step) for n in range(count)]


def write(name, voltages, current, second=bitline):
    lines = [row((v, current(v), v, second(v))) for v in voltages]
    (HERE / name).write_text("".join(lines))
    return lines


def main():
    # -0.1 V to 1.2995 V in 1.5 mV steps, so that A, B and C fall between samples
    rising = sweep(-0.1, 1.5e-3, 934)
    lines = write("ncurve_cubic.data", rising, cubic)
    write("ncurve_cubic_falling.data", rising[::-1], cubic)

    write("ncurve_one_crossing.data", rising, lambda v: K * (v - B))

    # C on the last sample, and C between the last two samples
    write("ncurve_end_on_sample.data", sweep(-0.1, 1e-3, 1101), cubic)
    write("ncurve_end_between.data", sweep(-0.0995, 1e-3, 1101), cubic)

    # the run stopped while writing line 601
    text = "".join(lines[:600]) + lines[600][:23]
    (HERE / "ncurve_truncated.data").write_text(text)

    # one value overwritten in line 301
    garbled = list(lines)
    garbled[300] = garbled[300].replace("e-0", "e#0", 1)
    (HERE / "ncurve_garbled.data").write_text("".join(garbled))


if __name__ == "__main__":
    main()
