"""Write the error model's test inputs into tests/cases/.

Run from anywhere: python3 tests/cases/model_make_cases.py
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent

# cubic N-curve, A V^-3, with crossings A, B and C in V, and a straight bitline current
K = 2e-3
A, B, C = 0.1, 0.4, 1.0


def row(values):
    # ngspice 45 wrdata: scale and value for each vector
    return "".join(f"{value: .10e} " for value in values) + "\n"


def sweep():
    rows = []
    for k in range(141):
        v = -0.1 + 0.01 * k
        current = K * (v - A) * (v - B) * (v - C)
        rows.append(row([v, current, v, 50e-6 - 100e-6 * v]))
    return rows


def main():
    rows = sweep()
    (HERE / "model_ncurve_good.data").write_text("".join(rows))
    (HERE / "model_ncurve_truncated.data").write_text("".join(rows[:60]) + rows[60][:20])
    garbled = rows[:70] + [rows[70].replace("e", "x", 1)] + rows[71:]
    (HERE / "model_ncurve_garbled.data").write_text("".join(garbled))


if __name__ == "__main__":
    main()
