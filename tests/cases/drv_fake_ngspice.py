"""A stand-in for `ngspice -b DECK` in the tests of benches/drv_rerun.py.

It writes the drv bench's two sweeps for 256 cells, in the format of wrdata with
wr_singlescale and wr_vecnames, where the deck says method=trap: VDDA falls from
400 to 20 mV in 10 mV steps, cell n loses a stored 1 below 100 + (n % 64) mV and
a stored 0 at 80 mV. Cells with n % 64 from 60 to 63 first show a lost 1 at the
160 mV level, so the block's worst DRV is 165 mV, midway between 170 and 160 mV,
and the first of them is cell 60. A deck with method=gear, or DRV_FAKE=stop, prints ngspice's
time-step stop instead and writes no sweeps.
"""
import os
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
if "method=trap" not in deck or os.environ.get("DRV_FAKE") == "stop":
    print('doAnalyses: TRAN:  Timestep too small; time = 1.9, timestep = 6.25e-14: trouble with node "pa"')
    print("tran simulation(s) aborted")
    sys.exit(0)

levels = [round(0.4 - 0.01 * k, 3) for k in range(39)]


def row(k, vdda, stored, lost):
    values = [k * 1e-3, vdda]
    for n in range(256):
        bit = stored if vdda > lost(n) + 1e-9 else 1 - stored
        high, low = 0.95 * vdda, 0.05 * vdda
        values.extend((high, low) if bit == 1 else (low, high))
    return values


names = ["time", "vdda"] + [f"x{n}.{node}" for n in range(256) for node in ("q", "qb")]
for stored, lost, name in ((1, lambda n: 0.100 + 0.001 * (n % 64), "drv_state1.data"),
                           (0, lambda n: 0.080, "drv_state0.data")):
    lines = ["".join(f"{name:<18s}" for name in names)]
    for k, vdda in enumerate(levels):
        lines.append("".join(f"{value: .10e} " for value in row(k, vdda, stored, lost)))
    Path(name).write_text("\n".join(lines) + "\n")
print("Note: Simulation executed from .control section")
