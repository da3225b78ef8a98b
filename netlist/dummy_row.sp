* passram dummy row: the replica wordline RWL
.subckt dummy_row WLEN RWL VDD VSS

* PA gate copy with its decoded address input held selected
XNPA1 PA_N WLEN PA_1 VSS sg13_lv_nmos w=2.00u l=0.13u as=0.38p ad=0.68p ps=4.38u pd=4.68u $ same as the predecoder PA gate
XNPA2 PA_1 VDD VSS VSS sg13_lv_nmos w=2.00u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=4.38u
XPPA1 PA_N WLEN VDD VDD sg13_lv_pmos w=1.50u l=0.13u as=0.51p ad=0.285p ps=3.68u pd=3.38u
XPPA2 PA_N VDD VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u
XNPA3 PA PA_N VSS VSS sg13_lv_nmos w=3.00u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPPA3 PA PA_N VDD VDD sg13_lv_pmos w=7.00u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u

* the three other row drivers on a real PA line, as gate loads
XNL1 VSS PA VSS VSS sg13_lv_nmos w=3.00u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ row driver NAND input
XPL1 VDD PA VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNL2 VSS PA VSS VSS sg13_lv_nmos w=3.00u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPL2 VDD PA VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNL3 VSS PA VSS VSS sg13_lv_nmos w=3.00u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPL3 VDD PA VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* row driver copy with PB held selected and WLOFF idle, so that RWL rises as a wordline
* and falls only with WLEN, after every real wordline
XRD PA VDD VSS RWL VDD VSS row_driver

* gate load of the 32 access devices on a real wordline
XNG0 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ bit cell access device
XNG1 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG2 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG3 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG4 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG5 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG6 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG7 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG8 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG9 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG10 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG11 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG12 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG13 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG14 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG15 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG16 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG17 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG18 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG19 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG20 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG21 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG22 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG23 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG24 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG25 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG26 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG27 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG28 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG29 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG30 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNG31 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends dummy_row
