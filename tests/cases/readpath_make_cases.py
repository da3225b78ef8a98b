"""Write the read path bench's broken decks, each from benches/blocks/readpath.sp with one fault.

Run from the project root: python3 tests/cases/readpath_make_cases.py. The outputs are generated files.
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
DECK = HERE.parents[1] / "benches" / "blocks" / "readpath.sp"

ROW0_STATE = ".ic v(xc0.q)=0 v(xc0.qb)={vdd}"
ROW1_STATE = ".ic v(xc1.q)={vdd} v(xc1.qb)=0"

CASES = {
    # a node name that ngspice would ignore with a warning
    "readpath_ic_wrong_name.sp": (ROW0_STATE, ".ic v(xc0.qq)=0 v(xc0.qb)={vdd}"),
    "readpath_ic_no_qb.sp": (ROW0_STATE, ".ic v(xc0.q)=0"),
    "readpath_ic_both_low.sp": (ROW0_STATE, ".ic v(xc0.q)=0 v(xc0.qb)=0"),
    # both read rows hold 1, so Q would move only once
    "readpath_same_value.sp": (ROW0_STATE, ".ic v(xc0.q)={vdd} v(xc0.qb)=0"),
    "readpath_current_sink.sp": ("XC1 bl blb wl1 vdd 0 bitcell",
                                 "XC1 bl blb wl1 vdd 0 bitcell\nIBL bl 0 pwl(0.7n 0 0.75n 4.4u 1.1n 4.4u 1.15n 0)"),
    "readpath_ideal_wordline.sp": ("XR1 pa1 vdd wloff wl1 vdd 0 row_driver", "VWL1 wl1 0 pwl(0 0 3.2n 0 3.2n 1.2)"),
    "readpath_fifteen_cells.sp": ("XC15 bl blb 0 vdd 0 bitcell\n", ""),
}


def main():
    text = DECK.read_text()
    assert ROW0_STATE in text and ROW1_STATE in text
    for name, (old, new) in CASES.items():
        assert old in text, name
        (HERE / name).write_text(text.replace(old, new, 1))


if __name__ == "__main__":
    main()
