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


LEVELS = """* weak levels cut down to four bits
.subckt bit_weak WL15 SAE D Q VDD VDDA VSS
XSLICE BL0 BLB0 WL15 SAE D VDD VDDA VSS slice_weak pul={weak_pul} pdl={weak_pdl} pgl={weak_pgl}
+ pur={weak_pur} pdr={weak_pdr} pgr={weak_pgr}
CBL1 BL1 VSS 9.0f $ wire estimate
.ends bit_weak
.subckt array_weak WL15 SAE D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VDDA VSS
XBIT0 WL15 SAE D0 Q0 VDD VDDA VSS bit_weak
XBIT1 WL15 SAE D1 Q1 VDD VDDA VSS bit
XBIT2 WL15 SAE D2 Q2 VDD VDDA VSS bit
XBIT3 WL15 SAE D3 Q3 VDD VDDA VSS bit
.ends array_weak
.subckt passram_weak CLK D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VDDA VSS
XCTL CLK SAE VDD VSS control
XARR WL15 SAE D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VDDA VSS array_weak
.ends passram_weak
"""


def test_word_levels_put_each_role_in_its_bit():
    lines = weakcell.word_levels(LEVELS).splitlines()
    heads = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert heads == ["bit_weak_read0", "bit_weak_write0", "bit_weak_read1", "bit_weak_write1",
                     "array_weak_word", "passram_weak_word"]
    assert [line for line in lines if line.startswith(".ends")] == [f".ends {head}" for head in heads]
    slices = [line for line in lines if line.startswith("XSLICE")]
    for role, line in zip(weakcell.BITS, slices):
        assert line.endswith(f"pur={{{role}_pur}} pdr={{{role}_pdr}} pgr={{{role}_pgr}}")
        assert "{weak_" not in line
    bits = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("XBIT")}
    assert bits == {"XBIT0": "bit_weak_read0", "XBIT1": "bit_weak_write0",
                    "XBIT2": "bit_weak_read1", "XBIT3": "bit_weak_write1"}
    assert next(line for line in lines if line.startswith("XARR")).endswith("array_weak_word")
    assert lines.count("CBL1 BL1 VSS 9.0f $ wire estimate") == 4


def test_word_levels_follow_the_bit_of_each_role():
    bits = {"read0": 2, "write0": 3, "read1": 0, "write1": 1}
    found = {line.split()[0]: line.split()[-1] for line in weakcell.word_levels(LEVELS, bits).splitlines()
             if line.startswith("XBIT")}
    assert found == {"XBIT2": "bit_weak_read0", "XBIT3": "bit_weak_write0",
                     "XBIT0": "bit_weak_read1", "XBIT1": "bit_weak_write1"}


def test_word_levels_fail_on_a_changed_variant():
    with pytest.raises(weakcell.WeakCellError, match="no bit 3"):
        weakcell.word_levels(LEVELS.replace("XBIT3 WL15", "XBIT4 WL15"))
    with pytest.raises(weakcell.WeakCellError, match="six weak_ shifts"):
        weakcell.word_levels(LEVELS.replace("pgr={weak_pgr}", "pgr=0"))
    with pytest.raises(weakcell.WeakCellError, match="holds no array_weak"):
        weakcell.word_levels(LEVELS.replace("VSS array_weak\n", "VSS array\n"))
    with pytest.raises(weakcell.WeakCellError, match="no subcircuit array_weak"):
        weakcell.word_levels(LEVELS.replace(".subckt array_weak", ".subckt array_other"))


def test_word_levels_of_the_generated_variant():
    text = weakcell.word_levels((ROOT / "netlist" / "weak.sp").read_text())
    for role, bit in weakcell.BITS.items():
        assert text.count(f"slice_weak pul={{{role}_pul}}") == 1
        assert re.search(rf"^XBIT{bit} .* bit_weak_{role}$", text, re.M)
    assert " bit\n" not in text


def test_the_four_cells_sit_in_four_bits():
    assert sorted(weakcell.BITS.values()) == [0, 1, 2, 3]
    # the split of the read of 0 is taken where the access bench takes it
    assert weakcell.BITS["read0"] == 0


def test_one_run_measures_both_writes_and_both_reads():
    text = "\n".join(weakcell.MEASURES)
    # write of 0 in cycle 2 on bit 1, its read back in cycle 3
    assert "v(xmac.xarr.xbit1.xslice.xc15_q)=$&half fall=1 from=21n to=29n" in text
    assert "level_write0 find v(q1) at=36n" in text
    # read of 0 in cycle 3 on bit 0
    assert "sae_read0 when v(xmac.sae)=$&half rise=1 from=29n to=37n" in text
    assert "sbl_read0 find v(xmac.xarr.xbit0.sbl)" in text and "level_read0 find v(q0) at=36n" in text
    # write of 1 in cycle 4 on bit 3, its read back in cycle 5
    assert "v(xmac.xarr.xbit3.xslice.xc15_q)=$&half rise=1 from=37n to=45n" in text
    assert "level_write1 find v(q3) at=52n" in text
    # read of 1 in cycle 5 on bit 2
    assert "sbl_read1 find v(xmac.xarr.xbit2.sbl)" in text and "level_read1 find v(q2) at=52n" in text


def test_macro_deck_sets_the_four_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    shifts = {d: 0.001 * (k + 1) for k, d in enumerate(weakcell.DEVICES)}
    roles = {"read0": shifts, "write0": weakcell.mirrored(shifts), "read1": shifts, "write1": shifts}
    deck = weakcell.macro_deck("header.spice", netlist, tmp_path, roles, ["echo done"])
    assert ".param read0_pul=0.001 read0_pdl=0.002" in deck
    assert ".param write0_pul=0.004 write0_pdl=0.005" in deck
    assert ".param read1_pul=0.001" in deck and ".param write1_pul=0.001" in deck
    assert ".tran 20p {tstop} 0 0.5n" in deck
    assert "passram_weak_word" in deck
    assert (tmp_path / "weak_word.sp").is_file() and (tmp_path / "slice_weak.sp").is_file()
    saved = next(line for line in deck.splitlines() if line.startswith("save "))
    for net in ("v(q3)", "v(xmac.xarr.xbit3.xslice.xc15_q)", "v(xmac.xarr.xbit2.sblb)"):
        assert net in saved


def test_every_deck_has_one_options_line_with_the_operating_point(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    shifts = {d: 0.01 for d in weakcell.DEVICES}
    roles = {role: shifts for role in weakcell.BITS}
    deck = weakcell.macro_deck("header.spice", netlist, tmp_path, roles, weakcell.MEASURES)
    options = [line for line in deck.splitlines() if line.lower().startswith(".option")]
    assert options == [weakcell.OPTIONS]
    assert "itl1=" in weakcell.OPTIONS and "method=trap reltol=1e-4" in weakcell.OPTIONS
    # the lone-cell decks are DC sweeps and operating points with no options of their own
    sigmas = {d: weakcell.sigma_v(d) for d in weakcell.DEVICES}
    for mode in ("write", "read"):
        cell = weakcell.cell_deck("header.spice", netlist, 1.2, sigmas, mode)
        assert not [line for line in cell.splitlines() if line.lower().startswith(".option")]
