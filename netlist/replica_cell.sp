* passram replica cell, the bit cell with Q tied to VSS
* Every device and junction is that of the bit cell, so RBL sees a real cell's read current and load.
.subckt replica_cell RBL RBLB WL VDDA VSS
* pull-up, as in the bit cell
XPUL VSS QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* pull-down, as in the bit cell
XPDL VSS QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.0855p ad=0.0855p ps=1.28u pd=1.28u
* access device, as in the bit cell
XPGL RBL WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.68u pd=0.68u

* pull-up, as in the bit cell
XPUR QB VSS VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* pull-down, as in the bit cell
XPDR QB VSS VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.0855p ad=0.0855p ps=1.28u pd=1.28u
* access device, as in the bit cell
XPGR RBLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.68u pd=0.68u
.ends replica_cell
