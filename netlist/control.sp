* passram control: access flop, input latches and the access sequence
.subckt control CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 RDONE RWL DONE0 DONE1 DONE2 DONE3
+ AL0 AL1 AL2 AL3 AL4 AL5 DL0 DL1 DL2 DL3 WLEN PCH_N SAE RDEN WREN WPULSE WLOFF VDD VSS

* clock complement
XNCK CLK_N CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPCK CLK_N CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* access flop, master transparent while CLK is low
XNM1 CE CLK_N M1 VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPM1 CE CLK M1 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNM20 M2_0 M1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNM21 M2 END_N M2_0 VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPM20 M2 M1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPM21 M2 END_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNM3 M3 M2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPM3 M3 M2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNM4 M3 CLK M1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPM4 M3 CLK_N M1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* access flop, slave transparent while CLK is high, cleared by END
XNS1 M2 CLK S1 VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPS1 M2 CLK_N S1 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS20 ACC S1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS21 ACC END VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPS20 S2_0 S1 VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPS21 ACC END S2_0 VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNS3 S3 ACC VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPS3 S3 ACC VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNS4 S3 CLK_N S1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPS4 S3 CLK S1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* access buffer
XNAB1 ACC_N ACC VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPAB1 ACC_N ACC VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNAB2 WLEN ACC_N VSS VSS sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u $ 15 um of PA gates, the dummy row and wire
XPAB2 WLEN ACC_N VDD VDD sg13_lv_pmos w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u

* input latches, open only while CLK, ACCESS, RDONE and the precharge hold are low
XNLE0 LE CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNLE1 LE WLEN VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNLE2 LE RDONE VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNLE3 LE PRE_OFF VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPLE0 LE_0 CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XPLE1 LE_1 WLEN LE_0 VDD sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XPLE2 LE_2 RDONE LE_1 VDD sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XPLE3 LE PRE_OFF LE_2 VDD sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XNLEI LE_N LE VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPLEI LE_N LE VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* A0 latch
XNA0T A0 LE A0_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA0T A0 LE_N A0_S VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNA0I A0_SB A0_S VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA0I A0_SB A0_S VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA0K A0_S A0_SB VSS VSS sg13_lv_nmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, overdriven by the input gate
XPA0K A0_S A0_SB VDD VDD sg13_lv_pmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNA0O AL0 A0_SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA0O AL0 A0_SB VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* A1 latch
XNA1T A1 LE A1_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA1T A1 LE_N A1_S VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNA1I A1_SB A1_S VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA1I A1_SB A1_S VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA1K A1_S A1_SB VSS VSS sg13_lv_nmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, overdriven by the input gate
XPA1K A1_S A1_SB VDD VDD sg13_lv_pmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNA1O AL1 A1_SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA1O AL1 A1_SB VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* A2 latch
XNA2T A2 LE A2_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA2T A2 LE_N A2_S VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNA2I A2_SB A2_S VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA2I A2_SB A2_S VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA2K A2_S A2_SB VSS VSS sg13_lv_nmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, overdriven by the input gate
XPA2K A2_S A2_SB VDD VDD sg13_lv_pmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNA2O AL2 A2_SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA2O AL2 A2_SB VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* A3 latch
XNA3T A3 LE A3_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA3T A3 LE_N A3_S VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNA3I A3_SB A3_S VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA3I A3_SB A3_S VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA3K A3_S A3_SB VSS VSS sg13_lv_nmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, overdriven by the input gate
XPA3K A3_S A3_SB VDD VDD sg13_lv_pmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNA3O AL3 A3_SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA3O AL3 A3_SB VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* A4 latch
XNA4T A4 LE A4_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA4T A4 LE_N A4_S VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNA4I A4_SB A4_S VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA4I A4_SB A4_S VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA4K A4_S A4_SB VSS VSS sg13_lv_nmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, overdriven by the input gate
XPA4K A4_S A4_SB VDD VDD sg13_lv_pmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNA4O AL4 A4_SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA4O AL4 A4_SB VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* A5 latch
XNA5T A5 LE A5_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA5T A5 LE_N A5_S VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNA5I A5_SB A5_S VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA5I A5_SB A5_S VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA5K A5_S A5_SB VSS VSS sg13_lv_nmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, overdriven by the input gate
XPA5K A5_S A5_SB VDD VDD sg13_lv_pmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNA5O AL5 A5_SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA5O AL5 A5_SB VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* D0 latch
XND0T D0 LE D0_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD0T D0 LE_N D0_S VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND0I D0_SB D0_S VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD0I D0_SB D0_S VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XND0K D0_S D0_SB VSS VSS sg13_lv_nmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, overdriven by the input gate
XPD0K D0_S D0_SB VDD VDD sg13_lv_pmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XND0O DL0 D0_SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD0O DL0 D0_SB VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* D1 latch
XND1T D1 LE D1_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD1T D1 LE_N D1_S VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND1I D1_SB D1_S VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD1I D1_SB D1_S VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XND1K D1_S D1_SB VSS VSS sg13_lv_nmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, overdriven by the input gate
XPD1K D1_S D1_SB VDD VDD sg13_lv_pmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XND1O DL1 D1_SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD1O DL1 D1_SB VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* D2 latch
XND2T D2 LE D2_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD2T D2 LE_N D2_S VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND2I D2_SB D2_S VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD2I D2_SB D2_S VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XND2K D2_S D2_SB VSS VSS sg13_lv_nmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, overdriven by the input gate
XPD2K D2_S D2_SB VDD VDD sg13_lv_pmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XND2O DL2 D2_SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD2O DL2 D2_SB VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* D3 latch
XND3T D3 LE D3_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD3T D3 LE_N D3_S VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND3I D3_SB D3_S VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD3I D3_SB D3_S VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XND3K D3_S D3_SB VSS VSS sg13_lv_nmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, overdriven by the input gate
XPD3K D3_S D3_SB VDD VDD sg13_lv_pmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XND3O DL3 D3_SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD3O DL3 D3_SB VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* WE latch
XNWET WE LE WE_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPWET WE LE_N WE_S VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNWEI WE_SB WE_S VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPWEI WE_SB WE_S VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNWEK WE_S WE_SB VSS VSS sg13_lv_nmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, overdriven by the input gate
XPWEK WE_S WE_SB VDD VDD sg13_lv_pmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNWEO WEL WE_SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPWEO WEL WE_SB VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

XNWEC WEL_N WEL VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPWEC WEL_N WEL VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* write extension, END waits for the delayed RDONE on writes
XNWX1 WX1 RDONE VSS VSS sg13_lv_nmos w=0.15u l=0.60u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel for delay
XPWX1 WX1 RDONE VDD VDD sg13_lv_pmos w=0.15u l=0.60u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNWX2 WX2 WX1 VSS VSS sg13_lv_nmos w=0.15u l=0.60u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPWX2 WX2 WX1 VDD VDD sg13_lv_pmos w=0.15u l=0.60u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNWX3 RDD_N WX2 VSS VSS sg13_lv_nmos w=0.15u l=0.60u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPWX3 RDD_N WX2 VDD VDD sg13_lv_pmos w=0.15u l=0.60u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNWX40 WX4_0 WEL VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNWX41 WX4 RDD_N WX4_0 VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPWX40 WX4 WEL VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPWX41 WX4 RDD_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNEN0 EN_0 RDONE VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNEN1 END_N WX4 EN_0 VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPEN0 END_N RDONE VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPEN1 END_N WX4 VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNEI END END_N VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPEI END END_N VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* sense enable on reads
XNSE0 SE_0 RDONE VSS VSS sg13_lv_nmos w=1.60u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=3.58u $ SAE_N falls fast, the sense time sets the split
XNSE1 SAE_N WEL_N SE_0 VSS sg13_lv_nmos w=1.60u l=0.13u as=0.304p ad=0.544p ps=3.58u pd=3.88u $ matches XNSE0 in the stack
XPSE0 SAE_N RDONE VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPSE1 SAE_N WEL_N VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNSEI SAE SAE_N VSS VSS sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u $ 14 um of sense amplifier gates and 60 um of wire
XPSEI SAE SAE_N VDD VDD sg13_lv_pmos w=5.00u l=0.13u as=1.700p ad=1.700p ps=10.68u pd=10.68u $ rising edge starts the decision

* wordline off on reads, in parallel with the sense enable
* Its own gate keeps the large WLOFF buffer off the SAE path, whose delay sets the split.
XNWF0 WF_0 RDONE VSS VSS sg13_lv_nmos w=3.00u l=0.13u as=1.020p ad=0.570p ps=6.68u pd=6.38u $ drives the WLOFF buffer
XNWF1 WLOFF_N WEL_N WF_0 VSS sg13_lv_nmos w=3.00u l=0.13u as=0.570p ad=1.020p ps=6.38u pd=6.68u $ matches XNWF0 in the stack
XPWF0 WLOFF_N RDONE VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ slow return is harmless
XPWF1 WLOFF_N WEL_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPWO WLOFF WLOFF_N VDD VDD sg13_lv_pmos w=16.00u l=0.13u as=5.440p ad=5.440p ps=32.68u pd=32.68u $ 16 row driver NORs, about 180 fF with the wire
XNWO WLOFF WLOFF_N VSS VSS sg13_lv_nmos w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u

* read mux enable, closed at RDONE
XNRD0 RDEN ACC_N VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u $ 14 um of decoder gates
XNRD1 RDEN WEL VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XNRD2 RDEN RDONE VSS VSS sg13_lv_nmos w=6.00u l=0.13u as=2.040p ad=2.040p ps=12.68u pd=12.68u $ closes the read mux, whose timing sets the split
* ACC_N switches the device at the output end, because WEL and RDONE are low before a read
* and the inner nodes are then already high.
XPRD2 RD_0 RDONE VDD VDD sg13_lv_pmos w=4.00u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u $ three in series, the select line falls before the wordline rises
XPRD1 RD_1 WEL RD_0 VDD sg13_lv_pmos w=4.00u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u
XPRD0 RDEN ACC_N RD_1 VDD sg13_lv_pmos w=4.00u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u

* write pulse and write select, held until the wordline is down
XNWZ0 WZ_N WLEN VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNWZ1 WZ_N RWL VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPWZ0 WZ_0 WLEN VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPWZ1 WZ_N RWL WZ_0 VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNWP0 WP1 WEL_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNWP1 WP1 WZ_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPWP0 WP_0 WEL_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPWP1 WP1 WZ_N WP_0 VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNWPA WPULSE_N WP1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPWPA WPULSE_N WP1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNWPB WPULSE WPULSE_N VSS VSS sg13_lv_nmos w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u $ 42 um of write driver gates and 60 um of wire
XPWPB WPULSE WPULSE_N VDD VDD sg13_lv_pmos w=6.00u l=0.13u as=2.040p ad=2.040p ps=12.68u pd=12.68u
XNWT0 WT WP1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNWT1 WT WPULSE VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPWT0 WT_0 WP1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPWT1 WT WPULSE WT_0 VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNWS0 WS1 WEL_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNWS1 WS1 WT VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPWS0 WS_0 WEL_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPWS1 WS1 WT WS_0 VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNWSA WREN_N WS1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPWSA WREN_N WS1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNWSB WREN WREN_N VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u $ 10 um of decoder gates
XPWSB WREN WREN_N VDD VDD sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u

* sense done from all four bits
XNSD0 SD_0 DONE0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNSD1 SD_1 DONE1 SD_0 VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNSD2 SD_2 DONE2 SD_1 VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNSD3 SDONE_N DONE3 SD_2 VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPSD0 SDONE_N DONE0 VDD VDD sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPSD1 SDONE_N DONE1 VDD VDD sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPSD2 SDONE_N DONE2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPSD3 SDONE_N DONE3 VDD VDD sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNSDI SDONE SDONE_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSDI SDONE SDONE_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* timeout after the wordline has fallen, for power-up and a sense that never splits
XNTO1 TO1 RWL VSS VSS sg13_lv_nmos w=0.15u l=0.60u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel for delay
XPTO1 TO1 RWL VDD VDD sg13_lv_pmos w=0.15u l=0.60u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNTO2 TO2 TO1 VSS VSS sg13_lv_nmos w=0.15u l=0.60u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPTO2 TO2 TO1 VDD VDD sg13_lv_pmos w=0.15u l=0.60u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNTO3 TIMEOUT TO2 VSS VSS sg13_lv_nmos w=0.15u l=0.60u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPTO3 TIMEOUT TO2 VDD VDD sg13_lv_pmos w=0.15u l=0.60u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* precharge hold, set by ACCESS and cleared once the access is over
XNOK0 WAIT WEL VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNOK1 WAIT SDONE VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNOK2 WAIT TIMEOUT VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPOK0 OK_0 WEL VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPOK1 OK_1 SDONE OK_0 VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPOK2 WAIT TIMEOUT OK_1 VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNRY0 READY WLEN VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNRY1 READY RWL VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNRY2 READY WREN VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNRY3 READY WAIT VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPRY0 RY_0 WLEN VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XPRY1 RY_1 RWL RY_0 VDD sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XPRY2 RY_2 WREN RY_1 VDD sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XPRY3 READY WAIT RY_2 VDD sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XNH10 PRE_OFF READY VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNH11 PRE_OFF PRE_OFF_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPH10 H1_0 READY VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPH11 PRE_OFF PRE_OFF_N H1_0 VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNH20 PRE_OFF_N ACC VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ from ACC, two gates ahead of WLEN, so precharge is off before the wordline rises
XNH21 PRE_OFF_N PRE_OFF VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPH20 H2_0 ACC VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPH21 PRE_OFF_N PRE_OFF H2_0 VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNPCA PCH1 PRE_OFF_N VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPPCA PCH1 PRE_OFF_N VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XNPCB PCH2 PCH1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPPCB PCH2 PCH1 VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XNPCC PCH_N PCH2 VSS VSS sg13_lv_nmos w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u $ 27 um of precharge gates and 60 um of wire
XPPCC PCH_N PCH2 VDD VDD sg13_lv_pmos w=6.00u l=0.13u as=2.040p ad=2.040p ps=12.68u pd=12.68u
.ends control
