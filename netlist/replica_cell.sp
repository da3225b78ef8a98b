* passram replica cell, the bit cell with Q tied to VSS
* Every device and junction is that of the bit cell, so RBL sees a real cell's read current and load.
.subckt replica_cell RBL RBLB WL VDDA VSS
* pull-up, as in the bit cell
XPUL VSS QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.0555p ad=0.1005p ps=0.74u pd=1.34u
* pull-down, as in the bit cell
XPDL VSS QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.0855p ad=0.153p ps=0.83u pd=1.58u
* access device, as in the bit cell
XPGL RBL WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.06675p ps=1.34u pd=0.89u

* pull-up, as in the bit cell
XPUR QB VSS VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.0555p ad=0.1005p ps=0.74u pd=1.34u
* pull-down, as in the bit cell
XPDR QB VSS VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.0855p ad=0.153p ps=0.83u pd=1.58u
* access device, as in the bit cell
XPGR RBLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.06675p ps=1.34u pd=0.89u
.ends replica_cell
