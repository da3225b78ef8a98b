"""Tests of the worst-point arithmetic and the figures of the weak-cell benches."""
import math
import re
from pathlib import Path

import pytest

from passram import spice, weakcell

ROOT = Path(__file__).resolve().parents[1]


def test_sigma_from_the_kit_coefficients():
    # 3.9 mV um / sqrt(0.15 um * 0.13 um) = 27.93 mV; 2.2 mV um over the same area = 15.75 mV
    assert weakcell.sigma_v("pgl") == pytest.approx(27.93e-3, rel=1e-3)
    assert weakcell.sigma_v("pdr") == pytest.approx(3.9e-3 / math.sqrt(0.45 * 0.13), rel=1e-6)
    assert weakcell.sigma_v("pur") == pytest.approx(15.75e-3, rel=1e-3)


def test_worst_point_follows_the_gradient():
    # weakening pgl by one sigma lowers the trip by 30 mV, weakening pul raises it by 40 mV:
    # the unit gradient is (-0.6, 0.8), so the 4 sigma point is pgl +2.4 sigma, pul -3.2 sigma
    sigmas = {"pgl": 0.02, "pul": 0.01}
    shifts = weakcell.worst_point({"pgl": 0.170, "pul": 0.240}, 0.200, sigmas)
    assert shifts["pgl"] == pytest.approx(2.4 * 0.02)
    assert shifts["pul"] == pytest.approx(-3.2 * 0.01)
    # the same gradient entered in the other order gives the same point
    swapped = weakcell.worst_point({"pul": 0.240, "pgl": 0.170}, 0.200, sigmas)
    assert swapped == pytest.approx(shifts)


def test_worst_point_lies_at_four_sigma():
    sigmas = {d: 0.01 * (k + 1) for k, d in enumerate(weakcell.DEVICES)}
    trips = {d: 0.2 + 0.003 * (k - 2) for k, d in enumerate(weakcell.DEVICES)}
    shifts = weakcell.worst_point(trips, 0.2, sigmas)
    distance = math.sqrt(sum((shifts[d] / sigmas[d]) ** 2 for d in weakcell.DEVICES))
    assert distance == pytest.approx(4.0)
    # every device moves against its own effect on the trip voltage
    for d in weakcell.DEVICES:
        assert shifts[d] * (trips[d] - 0.2) <= 0


def test_flat_trip_fails():
    with pytest.raises(weakcell.WeakCellError):
        weakcell.worst_point({"pgl": 0.2, "pul": 0.2}, 0.2, {"pgl": 0.02, "pul": 0.01})


def test_mirror_swaps_the_halves():
    shifts = {"pul": 1.0, "pdl": 2.0, "pgl": 3.0, "pur": 4.0, "pdr": 5.0, "pgr": 6.0}
    assert weakcell.mirrored(shifts) == {"pur": 1.0, "pdr": 2.0, "pgr": 3.0, "pul": 4.0, "pdl": 5.0, "pgl": 6.0}


def test_figures_parser_ignores_other_lines():
    text = "trip_nominal        =  2.4e-01\nnoise line\ntrip_pgl = bad\nflip_write0 = 1.5e-08\n"
    assert spice.figures(text) == {"trip_nominal": 0.24, "flip_write0": 1.5e-08}


def test_shifted_cell_has_the_bit_cell_devices():
    cell = (ROOT / "netlist" / "bitcell.sp").read_text()
    shifted = (ROOT / "benches" / "weak_cell.sp").read_text()
    sizes = lambda text: sorted(re.findall(r"^(XP\w+) .*?(sg13_lv_\wmos w=\S+ l=\S+ as=\S+ ad=\S+ ps=\S+ pd=\S+)",
                                           text, re.M))
    assert sizes(cell) == sizes(shifted)
    assert len(sizes(cell)) == 6


def test_write_figures_take_the_smaller_margin():
    result = {"flip_write0": 21.5e-9, "wl_write0": 22.3e-9, "flip_write1": 37.4e-9, "wl_write1": 37.9e-9,
              "level_write0": 0.0, "level_write1": 1.2}
    values = weakcell.write_figures(result, 1.2)
    assert values["weak_write0_margin_ns"] == pytest.approx(0.8)
    assert values["weak_write1_margin_ns"] == pytest.approx(0.5)
    assert values["weak_write_margin_ns"] == pytest.approx(0.5)
    assert values["weak_write_errors"] == 0
    # the other way round
    result["flip_write0"], result["flip_write1"] = 21.9e-9, 37.0e-9
    assert weakcell.write_figures(result, 1.2)["weak_write_margin_ns"] == pytest.approx(0.4)


def test_write_figures_fail_without_a_flip():
    result = {"flip_write0": -1, "wl_write0": 22.3e-9, "flip_write1": 37.4e-9, "wl_write1": 37.9e-9,
              "level_write0": 0.0, "level_write1": 1.2}
    with pytest.raises(weakcell.WeakCellError):
        weakcell.write_figures(result, 1.2)


def test_read_figures_sign_and_worst():
    # read 0: SBL below SBLB by 120 mV; read 1: SBLB below SBL by 90 mV
    result = {"sae_read0": 30e-9, "sbl_read0": 1.00, "sblb_read0": 1.12, "level_read0": 0.0,
              "sae_read1": 46e-9, "sbl_read1": 1.11, "sblb_read1": 1.02, "level_read1": 1.2}
    values = weakcell.read_figures(result, 1.2)
    assert values["weak_read0_split_mv"] == pytest.approx(120)
    assert values["weak_read1_split_mv"] == pytest.approx(90)
    assert values["weak_split_mv"] == pytest.approx(90)
    assert values["weak_read_errors"] == 0
    # a split of the wrong sign comes out negative, and a wrong level is counted
    result["sbl_read1"], result["sblb_read1"], result["level_read1"] = 1.02, 1.11, 0.0
    values = weakcell.read_figures(result, 1.2)
    assert values["weak_split_mv"] == pytest.approx(-90)
    assert values["weak_read_errors"] == 1


def test_read_figures_fail_without_sae():
    result = {"sae_read0": -1, "sbl_read0": -1, "sblb_read0": -1, "level_read0": 0.0,
              "sae_read1": 46e-9, "sbl_read1": 1.11, "sblb_read1": 1.02, "level_read1": 1.2}
    with pytest.raises(weakcell.WeakCellError):
        weakcell.read_figures(result, 1.2)


def test_usage():
    assert weakcell.main(["both"]) == 2


EXTRACTED = """* a flat slice as the extraction writes it, cut down to two cells
.subckt slice BL BLB WL14 WL15 VDDA VSS
X0 VDDA xc15_qb xc15_q VDDA sg13_lv_pmos w=0.15u l=0.13u
X1 xc15_q xc15_qb VSS VSS sg13_lv_nmos w=0.45u l=0.13u
X2 BL WL15 xc15_q VSS sg13_lv_nmos w=0.15u l=0.13u
X3 xc15_qb xc15_q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
X4 VSS xc15_q xc15_qb VSS sg13_lv_nmos w=0.45u l=0.13u
X5 xc15_qb WL15 BLB VSS sg13_lv_nmos w=0.15u l=0.13u
X6 BL WL14 xc14_q VSS sg13_lv_nmos w=0.15u l=0.13u
C0 xc15_q VSS 1.4f
.ends
"""


def shifted_devices(text):
    lines = text.splitlines()
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("X")}
    sources = {line.split()[0]: line.split() for line in lines if line.startswith("VWEAK_")}
    return lines, devices, sources


def test_shifted_slice_moves_the_six_gates_of_row_15():
    lines, devices, sources = shifted_devices(weakcell.shifted_slice(EXTRACTED))
    assert lines[0].split()[:2] == [".subckt", "slice_weak"]
    assert lines[0].split()[-6:] == [f"{d}=0" for d in weakcell.DEVICES]
    assert lines[-1] == ".ends slice_weak"
    # each device's gate moves, and the others and the capacitor stay
    assert devices["X0"][2] == "weak_gate_pul" and devices["X3"][2] == "weak_gate_pur"
    assert devices["X1"][2] == "weak_gate_pdl" and devices["X4"][2] == "weak_gate_pdr"
    assert devices["X2"][2] == "weak_gate_pgl" and devices["X5"][2] == "weak_gate_pgr"
    assert devices["X6"][2] == "WL14"
    assert "C0 xc15_q VSS 1.4f" in lines
    # PMOS gates sit above their node by the shift, NMOS gates below
    assert sources["VWEAK_pul"][1:] == ["weak_gate_pul", "xc15_qb", "{pul}"]
    assert sources["VWEAK_pur"][1:] == ["weak_gate_pur", "xc15_q", "{pur}"]
    assert sources["VWEAK_pdl"][1:] == ["xc15_qb", "weak_gate_pdl", "{pdl}"]
    assert sources["VWEAK_pgr"][1:] == ["wl15", "weak_gate_pgr", "{pgr}"]


def test_shifted_slice_fails_without_a_device_or_a_slice():
    with pytest.raises(weakcell.WeakCellError, match="lacks pgr"):
        weakcell.shifted_slice(EXTRACTED.replace("X5 xc15_qb WL15 BLB", "X5 xc15_qb WL14 BLB"))
    with pytest.raises(weakcell.WeakCellError, match="no subcircuit slice"):
        weakcell.shifted_slice(EXTRACTED.replace(".subckt slice", ".subckt column"))
    with pytest.raises(weakcell.WeakCellError, match="no .ends"):
        weakcell.shifted_slice(EXTRACTED.replace(".ends", ""))


LEVELS = """* weak levels cut down to two bits
.subckt bit_weak WL15 SAE D Q VDD VDDA VSS
XSLICE BL0 BLB0 WL15 SAE D VDD VDDA VSS slice_weak pul={weak_pul} pdl={weak_pdl} pgl={weak_pgl}
+ pur={weak_pur} pdr={weak_pdr} pgr={weak_pgr}
CBL1 BL1 VSS 9.0f $ wire estimate
.ends bit_weak
.subckt array_weak WL15 SAE D0 D1 Q0 Q1 VDD VDDA VSS
XBIT0 WL15 SAE D0 Q0 VDD VDDA VSS bit_weak
XBIT1 WL15 SAE D1 Q1 VDD VDDA VSS bit
.ends array_weak
.subckt passram_weak CLK D0 D1 Q0 Q1 VDD VDDA VSS
XCTL CLK SAE VDD VSS control
XARR WL15 SAE D0 D1 Q0 Q1 VDD VDDA VSS array_weak
.ends passram_weak
"""


def test_pair_levels_put_the_write_shifts_in_bit_1():
    lines = weakcell.pair_levels(LEVELS).splitlines()
    heads = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert heads == ["bit_weak_write", "array_weak_pair", "passram_weak_pair"]
    assert [line for line in lines if line.startswith(".ends")] == \
        [".ends bit_weak_write", ".ends array_weak_pair", ".ends passram_weak_pair"]
    slice_line = next(line for line in lines if line.startswith("XSLICE"))
    assert slice_line.endswith("pur={write_pur} pdr={write_pdr} pgr={write_pgr}")
    assert "{weak_" not in slice_line
    bits = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("XBIT")}
    assert bits == {"XBIT0": "bit_weak", "XBIT1": "bit_weak_write"}
    assert next(line for line in lines if line.startswith("XARR")).endswith("array_weak_pair")
    assert "CBL1 BL1 VSS 9.0f $ wire estimate" in lines


def test_pair_levels_in_the_other_bit():
    text = LEVELS.replace("XBIT1 WL15 SAE D1 Q1 VDD VDDA VSS bit", "XBIT1 WL15 SAE D1 Q1 VDD VDDA VSS bit_weak")
    text = text.replace("XBIT0 WL15 SAE D0 Q0 VDD VDDA VSS bit_weak", "XBIT0 WL15 SAE D0 Q0 VDD VDDA VSS bit")
    bits = {line.split()[0]: line.split()[-1] for line in weakcell.pair_levels(text, bit=0).splitlines()
            if line.startswith("XBIT")}
    assert bits == {"XBIT0": "bit_weak_write", "XBIT1": "bit_weak"}


def test_pair_levels_fail_on_a_changed_variant():
    with pytest.raises(weakcell.WeakCellError, match="no plain bit 1"):
        weakcell.pair_levels(LEVELS.replace("VSS bit\n", "VSS bit_weak\n"))
    with pytest.raises(weakcell.WeakCellError, match="six weak_ shifts"):
        weakcell.pair_levels(LEVELS.replace("pgr={weak_pgr}", "pgr=0"))
    with pytest.raises(weakcell.WeakCellError, match="holds no array_weak"):
        weakcell.pair_levels(LEVELS.replace("VSS array_weak\n", "VSS array\n"))
    with pytest.raises(weakcell.WeakCellError, match="no subcircuit array_weak"):
        weakcell.pair_levels(LEVELS.replace(".subckt array_weak", ".subckt array_other"))


def test_pair_levels_of_the_generated_variant():
    text = weakcell.pair_levels((ROOT / "netlist" / "weak.sp").read_text())
    assert text.count("slice_weak pul={write_pul}") == 1
    assert f"XBIT{weakcell.WRITE_BIT} " in text


def test_the_two_cells_sit_in_different_bits():
    assert weakcell.READ_BIT != weakcell.WRITE_BIT
    assert weakcell.READ_Q != weakcell.WRITE_Q


def test_each_side_measures_one_write_and_one_read():
    (first, first_lines, first_stop), (second, second_lines, second_stop) = weakcell.SIDES
    text = "\n".join(first_lines)
    assert "flip_write0" in text and "sae_read0" in text and "write1" not in text and "read1" not in text
    assert f"v({weakcell.WRITE_Q})=$&half fall=1 from=21n" in text
    assert f"find v(q{weakcell.WRITE_BIT}) at=36n" in text and "find v(q0) at=36n" in text
    text = "\n".join(second_lines)
    assert "flip_write1" in text and "sae_read1" in text and "write0" not in text and "read0" not in text
    assert f"v({weakcell.WRITE_Q})=$&half rise=1 from=37n" in text
    # the first side stops after the sample of cycle 3, the second runs the whole sequence
    assert first_stop == 37 and second_stop is None


def test_macro_deck_sets_both_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    shifts = {d: 0.001 * (k + 1) for k, d in enumerate(weakcell.DEVICES)}
    deck = weakcell.macro_deck("header.spice", netlist, tmp_path, shifts, weakcell.mirrored(shifts),
                               ["echo done"], stop_ns=37)
    assert ".param weak_pul=0.001 weak_pdl=0.002" in deck
    assert ".param write_pul=0.004 write_pdl=0.005" in deck
    assert ".tran 20p 37n 0 0.5n" in deck
    assert "passram_weak_pair" in deck
    assert ".options method=trap reltol=1e-4 rshunt=1e9 itl1=500 itl4=100\n" in deck
    assert (tmp_path / "weak_pair.sp").is_file() and (tmp_path / "slice_weak.sp").is_file()
