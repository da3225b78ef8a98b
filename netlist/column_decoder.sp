* passram column decoder
.subckt column_decoder A0 A1 RDEN WREN RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 VDD VSS

* address complements
XI0P A0B A0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, four gate loads
XI0N A0B A0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, four gate loads
XI1P A1B A1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, four gate loads
XI1N A1B A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, four gate loads

* column decode, NOR of the latched address
XD0A DEC0 A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static decode
XD0B DEC0 A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static decode
XE0A DQ0 A1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=1.58u $ static decode
XE0B DEC0 A0 DQ0 VDD sg13_lv_pmos w=0.60u l=0.13u as=0.114p ad=0.204p ps=1.58u pd=1.88u $ static decode
XD1A DEC1 A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static decode
XD1B DEC1 A0B VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static decode
XE1A DQ1 A1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=1.58u $ static decode
XE1B DEC1 A0B DQ1 VDD sg13_lv_pmos w=0.60u l=0.13u as=0.114p ad=0.204p ps=1.58u pd=1.88u $ static decode
XD2A DEC2 A1B VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static decode
XD2B DEC2 A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static decode
XE2A DQ2 A1B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=1.58u $ static decode
XE2B DEC2 A0 DQ2 VDD sg13_lv_pmos w=0.60u l=0.13u as=0.114p ad=0.204p ps=1.58u pd=1.88u $ static decode
XD3A DEC3 A1B VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static decode
XD3B DEC3 A0B VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static decode
XE3A DQ3 A1B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=1.58u $ static decode
XE3B DEC3 A0B DQ3 VDD sg13_lv_pmos w=0.60u l=0.13u as=0.114p ad=0.204p ps=1.58u pd=1.88u $ static decode

* read selects, NAND straight onto RSEL_N
* The RDEN PMOS is the wide one because RSEL_N must rise quickly at SAE to cut
* the sense amplifiers off the bitlines before they regenerate.
XR0W RSEL_N0 RDEN RM0 VSS sg13_lv_nmos w=1.50u l=0.13u as=0.285p ad=0.51p ps=3.38u pd=3.68u $ 23 fF select line
XR0D RM0 DEC0 VSS VSS sg13_lv_nmos w=1.50u l=0.13u as=0.51p ad=0.285p ps=3.68u pd=3.38u $ matches XR0W in the stack
XQ0W RSEL_N0 RDEN VDD VDD sg13_lv_pmos w=2.00u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=4.38u $ mux off at SAE
XQ0D RSEL_N0 DEC0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static input
XR1W RSEL_N1 RDEN RM1 VSS sg13_lv_nmos w=1.50u l=0.13u as=0.285p ad=0.51p ps=3.38u pd=3.68u $ 23 fF select line
XR1D RM1 DEC1 VSS VSS sg13_lv_nmos w=1.50u l=0.13u as=0.51p ad=0.285p ps=3.68u pd=3.38u $ matches XR1W in the stack
XQ1W RSEL_N1 RDEN VDD VDD sg13_lv_pmos w=2.00u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=4.38u $ mux off at SAE
XQ1D RSEL_N1 DEC1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static input
XR2W RSEL_N2 RDEN RM2 VSS sg13_lv_nmos w=1.50u l=0.13u as=0.285p ad=0.51p ps=3.38u pd=3.68u $ 23 fF select line
XR2D RM2 DEC2 VSS VSS sg13_lv_nmos w=1.50u l=0.13u as=0.51p ad=0.285p ps=3.68u pd=3.38u $ matches XR2W in the stack
XQ2W RSEL_N2 RDEN VDD VDD sg13_lv_pmos w=2.00u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=4.38u $ mux off at SAE
XQ2D RSEL_N2 DEC2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static input
XR3W RSEL_N3 RDEN RM3 VSS sg13_lv_nmos w=1.50u l=0.13u as=0.285p ad=0.51p ps=3.38u pd=3.68u $ 23 fF select line
XR3D RM3 DEC3 VSS VSS sg13_lv_nmos w=1.50u l=0.13u as=0.51p ad=0.285p ps=3.68u pd=3.38u $ matches XR3W in the stack
XQ3W RSEL_N3 RDEN VDD VDD sg13_lv_pmos w=2.00u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=4.38u $ mux off at SAE
XQ3D RSEL_N3 DEC3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static input

* write selects, NAND and buffer
XW0W WN0 WREN WM0 VSS sg13_lv_nmos w=1.60u l=0.13u as=0.304p ad=0.544p ps=3.58u pd=3.88u $ drives the WSEL buffer
XW0D WM0 DEC0 VSS VSS sg13_lv_nmos w=1.60u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=3.58u $ matches XW0W in the stack
XV0W WN0 WREN VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=2.38u $ WSEL off after the write
XV0D WN0 DEC0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static input
XB0P WSEL0 WN0 VDD VDD sg13_lv_pmos w=6.00u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ holds WSEL up while the bitline couples down
XB0N WSEL0 WN0 VSS VSS sg13_lv_nmos w=2.50u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ eight 5 um mux gates and 15 fF wire
XW1W WN1 WREN WM1 VSS sg13_lv_nmos w=1.60u l=0.13u as=0.304p ad=0.544p ps=3.58u pd=3.88u $ drives the WSEL buffer
XW1D WM1 DEC1 VSS VSS sg13_lv_nmos w=1.60u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=3.58u $ matches XW1W in the stack
XV1W WN1 WREN VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=2.38u $ WSEL off after the write
XV1D WN1 DEC1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static input
XB1P WSEL1 WN1 VDD VDD sg13_lv_pmos w=6.00u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ holds WSEL up while the bitline couples down
XB1N WSEL1 WN1 VSS VSS sg13_lv_nmos w=2.50u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ eight 5 um mux gates and 15 fF wire
XW2W WN2 WREN WM2 VSS sg13_lv_nmos w=1.60u l=0.13u as=0.304p ad=0.544p ps=3.58u pd=3.88u $ drives the WSEL buffer
XW2D WM2 DEC2 VSS VSS sg13_lv_nmos w=1.60u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=3.58u $ matches XW2W in the stack
XV2W WN2 WREN VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=2.38u $ WSEL off after the write
XV2D WN2 DEC2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static input
XB2P WSEL2 WN2 VDD VDD sg13_lv_pmos w=6.00u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ holds WSEL up while the bitline couples down
XB2N WSEL2 WN2 VSS VSS sg13_lv_nmos w=2.50u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ eight 5 um mux gates and 15 fF wire
XW3W WN3 WREN WM3 VSS sg13_lv_nmos w=1.60u l=0.13u as=0.304p ad=0.544p ps=3.58u pd=3.88u $ drives the WSEL buffer
XW3D WM3 DEC3 VSS VSS sg13_lv_nmos w=1.60u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=3.58u $ matches XW3W in the stack
XV3W WN3 WREN VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=2.38u $ WSEL off after the write
XV3D WN3 DEC3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ static input
XB3P WSEL3 WN3 VDD VDD sg13_lv_pmos w=6.00u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ holds WSEL up while the bitline couples down
XB3N WSEL3 WN3 VSS VSS sg13_lv_nmos w=2.50u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ eight 5 um mux gates and 15 fF wire
.ends column_decoder
