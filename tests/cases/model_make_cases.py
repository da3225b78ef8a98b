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


def ramp(t, start, stop, low=0.0, high=1.2):
    return low + (high - low) * min(max((t - start) / (stop - start), 0.0), 1.0)


def front():
    """WL15, PCH_N, RSEL_N0 and SAE of a write at 1.5 ns and a read at 7.5 ns, 10 ps a row.

    WL15 crosses 0.6 V at 2.0 ns and 8.0 ns, SAE at 8.2 ns, and RSEL_N0 dips to 0.2 V.
    """
    rows = []
    for k in range(1101):
        t = 1e-11 * k
        wl = ramp(t, 1.98e-9, 2.02e-9) - ramp(t, 3.0e-9, 3.04e-9) + ramp(t, 7.98e-9, 8.02e-9)
        pch = ramp(t, 7.8e-9, 7.9e-9)
        rsel = 1.2 - ramp(t, 8.0e-9, 8.1e-9, 0.0, 1.0) + ramp(t, 8.1e-9, 8.2e-9, 0.0, 1.0)
        sae = ramp(t, 8.15e-9, 8.25e-9)
        rows.append(row([t, wl, t, pch, t, rsel, t, sae]))
    return rows


def main():
    (HERE / "model_front_good.data").write_text("".join(front()))
    rows = sweep()
    (HERE / "model_ncurve_good.data").write_text("".join(rows))
    (HERE / "model_ncurve_truncated.data").write_text("".join(rows[:60]) + rows[60][:20])
    garbled = rows[:70] + [rows[70].replace("e", "x", 1)] + rows[71:]
    (HERE / "model_ncurve_garbled.data").write_text("".join(garbled))


if __name__ == "__main__":
    main()
