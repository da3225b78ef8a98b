* passram row predecoder
.subckt predecoder A2 A3 A4 A5 WLEN PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS

* address complements
XI2P A2B A2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, four gate loads
XI2N A2B A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, four gate loads
XI3P A3B A3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, four gate loads
XI3N A3B A3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, four gate loads
XI4P A4B A4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, four gate loads
XI4N A4B A4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, four gate loads
XI5P A5B A5 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, four gate loads
XI5N A5B A5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, four gate loads

* PA lines
* The address part is decoded by a NOR ahead of the clock edge, so that only
* the two-high NAND with WLEN and the buffer lie on the wordline path.

XD0A DEC0 A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static decode
XD0B DEC0 A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static decode
XE0A DQ0 A3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=1.58u $ static decode
XE0B DEC0 A2 DQ0 VDD sg13_lv_pmos w=0.60u l=0.13u as=0.114p ad=0.204p ps=1.58u pd=1.88u $ static decode
XG0W PN0 WLEN PM0 VSS sg13_lv_nmos w=2.00u l=0.13u as=0.38p ad=0.68p ps=4.38u pd=4.68u $ WLEN to PA 135 ps at ss
XG0D PM0 DEC0 VSS VSS sg13_lv_nmos w=2.00u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=4.38u $ matches XG0W in the stack
XP0W PN0 WLEN VDD VDD sg13_lv_pmos w=1.50u l=0.13u as=0.51p ad=0.285p ps=3.68u pd=3.38u $ PA fall, wordline off
XP0D PN0 DEC0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static input
XB0P PA0 PN0 VDD VDD sg13_lv_pmos w=7.00u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u $ four row driver NANDs and 8 fF wire
XB0N PA0 PN0 VSS VSS sg13_lv_nmos w=3.00u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ PA fall, wordline off

XD1A DEC1 A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static decode
XD1B DEC1 A2B VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static decode
XE1A DQ1 A3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=1.58u $ static decode
XE1B DEC1 A2B DQ1 VDD sg13_lv_pmos w=0.60u l=0.13u as=0.114p ad=0.204p ps=1.58u pd=1.88u $ static decode
XG1W PN1 WLEN PM1 VSS sg13_lv_nmos w=2.00u l=0.13u as=0.38p ad=0.68p ps=4.38u pd=4.68u $ WLEN to PA 135 ps at ss
XG1D PM1 DEC1 VSS VSS sg13_lv_nmos w=2.00u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=4.38u $ matches XG1W in the stack
XP1W PN1 WLEN VDD VDD sg13_lv_pmos w=1.50u l=0.13u as=0.51p ad=0.285p ps=3.68u pd=3.38u $ PA fall, wordline off
XP1D PN1 DEC1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static input
XB1P PA1 PN1 VDD VDD sg13_lv_pmos w=7.00u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u $ four row driver NANDs and 8 fF wire
XB1N PA1 PN1 VSS VSS sg13_lv_nmos w=3.00u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ PA fall, wordline off

XD2A DEC2 A3B VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static decode
XD2B DEC2 A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static decode
XE2A DQ2 A3B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=1.58u $ static decode
XE2B DEC2 A2 DQ2 VDD sg13_lv_pmos w=0.60u l=0.13u as=0.114p ad=0.204p ps=1.58u pd=1.88u $ static decode
XG2W PN2 WLEN PM2 VSS sg13_lv_nmos w=2.00u l=0.13u as=0.38p ad=0.68p ps=4.38u pd=4.68u $ WLEN to PA 135 ps at ss
XG2D PM2 DEC2 VSS VSS sg13_lv_nmos w=2.00u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=4.38u $ matches XG2W in the stack
XP2W PN2 WLEN VDD VDD sg13_lv_pmos w=1.50u l=0.13u as=0.51p ad=0.285p ps=3.68u pd=3.38u $ PA fall, wordline off
XP2D PN2 DEC2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static input
XB2P PA2 PN2 VDD VDD sg13_lv_pmos w=7.00u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u $ four row driver NANDs and 8 fF wire
XB2N PA2 PN2 VSS VSS sg13_lv_nmos w=3.00u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ PA fall, wordline off

XD3A DEC3 A3B VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static decode
XD3B DEC3 A2B VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static decode
XE3A DQ3 A3B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=1.58u $ static decode
XE3B DEC3 A2B DQ3 VDD sg13_lv_pmos w=0.60u l=0.13u as=0.114p ad=0.204p ps=1.58u pd=1.88u $ static decode
XG3W PN3 WLEN PM3 VSS sg13_lv_nmos w=2.00u l=0.13u as=0.38p ad=0.68p ps=4.38u pd=4.68u $ WLEN to PA 135 ps at ss
XG3D PM3 DEC3 VSS VSS sg13_lv_nmos w=2.00u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=4.38u $ matches XG3W in the stack
XP3W PN3 WLEN VDD VDD sg13_lv_pmos w=1.50u l=0.13u as=0.51p ad=0.285p ps=3.68u pd=3.38u $ PA fall, wordline off
XP3D PN3 DEC3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static input
XB3P PA3 PN3 VDD VDD sg13_lv_pmos w=7.00u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u $ four row driver NANDs and 8 fF wire
XB3N PA3 PN3 VSS VSS sg13_lv_nmos w=3.00u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ PA fall, wordline off

* PB lines, static NOR of the latched address

XN0A PB0 A5 VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.095p ps=1.68u pd=1.38u $ static, settles before the edge
XN0B PB0 A4 VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.095p ps=1.68u pd=1.38u $ static, settles before the edge
XQ0A PQ0 A5 VDD VDD sg13_lv_pmos w=1.50u l=0.13u as=0.51p ad=0.285p ps=3.68u pd=3.38u $ four row driver NANDs, setup time
XQ0B PB0 A4 PQ0 VDD sg13_lv_pmos w=1.50u l=0.13u as=0.285p ad=0.51p ps=3.38u pd=3.68u $ four row driver NANDs, setup time

XN1A PB1 A5 VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.095p ps=1.68u pd=1.38u $ static, settles before the edge
XN1B PB1 A4B VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.095p ps=1.68u pd=1.38u $ static, settles before the edge
XQ1A PQ1 A5 VDD VDD sg13_lv_pmos w=1.50u l=0.13u as=0.51p ad=0.285p ps=3.68u pd=3.38u $ four row driver NANDs, setup time
XQ1B PB1 A4B PQ1 VDD sg13_lv_pmos w=1.50u l=0.13u as=0.285p ad=0.51p ps=3.38u pd=3.68u $ four row driver NANDs, setup time

XN2A PB2 A5B VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.095p ps=1.68u pd=1.38u $ static, settles before the edge
XN2B PB2 A4 VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.095p ps=1.68u pd=1.38u $ static, settles before the edge
XQ2A PQ2 A5B VDD VDD sg13_lv_pmos w=1.50u l=0.13u as=0.51p ad=0.285p ps=3.68u pd=3.38u $ four row driver NANDs, setup time
XQ2B PB2 A4 PQ2 VDD sg13_lv_pmos w=1.50u l=0.13u as=0.285p ad=0.51p ps=3.38u pd=3.68u $ four row driver NANDs, setup time

XN3A PB3 A5B VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.095p ps=1.68u pd=1.38u $ static, settles before the edge
XN3B PB3 A4B VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.095p ps=1.68u pd=1.38u $ static, settles before the edge
XQ3A PQ3 A5B VDD VDD sg13_lv_pmos w=1.50u l=0.13u as=0.51p ad=0.285p ps=3.68u pd=3.38u $ four row driver NANDs, setup time
XQ3B PB3 A4B PQ3 VDD sg13_lv_pmos w=1.50u l=0.13u as=0.285p ad=0.51p ps=3.38u pd=3.68u $ four row driver NANDs, setup time
.ends predecoder
