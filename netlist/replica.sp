* passram replica bitline and detect
.subckt replica RWL RBL RSBL RDONE PCH_N VDD VDDA VSS

* sixteen replica cells on RWL pull RBL sixteen times faster than one real cell
XON0 RBL RBLB RWL VDDA VSS replica_cell
XON1 RBL RBLB RWL VDDA VSS replica_cell
XON2 RBL RBLB RWL VDDA VSS replica_cell
XON3 RBL RBLB RWL VDDA VSS replica_cell
XON4 RBL RBLB RWL VDDA VSS replica_cell
XON5 RBL RBLB RWL VDDA VSS replica_cell
XON6 RBL RBLB RWL VDDA VSS replica_cell
XON7 RBL RBLB RWL VDDA VSS replica_cell
XON8 RBL RBLB RWL VDDA VSS replica_cell
XON9 RBL RBLB RWL VDDA VSS replica_cell
XON10 RBL RBLB RWL VDDA VSS replica_cell
XON11 RBL RBLB RWL VDDA VSS replica_cell
XON12 RBL RBLB RWL VDDA VSS replica_cell
XON13 RBL RBLB RWL VDDA VSS replica_cell
XON14 RBL RBLB RWL VDDA VSS replica_cell
XON15 RBL RBLB RWL VDDA VSS replica_cell

* precharge as on a real column; RBLB is a node of its own, so that only cells connect to VDDA
XPCH RBL RBLB PCH_N VDD precharge

* read mux copy, held on, and the loads behind it
XRM RBL VSS RSBL VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same as the colmux read PMOS
XRD1 VDD VDD RSBL VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drains of the three unselected read PMOS
XRD2 VDD VDD RSBL VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRD3 VDD VDD RSBL VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSI VSS RSBL VSS VSS sg13_lv_nmos w=4.00u l=0.18u as=0.760p ad=1.360p ps=8.38u pd=8.68u $ sense amplifier input gate
XWM RBL VSS VSS VSS sg13_lv_nmos w=5.00u l=0.13u as=1.700p ad=1.700p ps=10.68u pd=10.68u $ write mux drain, held off

* detect inverter, trips near half supply
XND RDONE RBL VSS VSS sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u $ drives 19 um of control gates
XPD RDONE RBL VDD VDD sg13_lv_pmos w=10.00u l=0.13u as=3.400p ad=3.400p ps=20.68u pd=20.68u $ five times the NMOS, trips above mid-supply so that RDONE is early
.ends replica
