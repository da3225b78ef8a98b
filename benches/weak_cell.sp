* passram bit cell with a threshold shift on each device, for the weak-cell benches
* Each gate is reached through a DC source of the shift, so a positive value weakens
* its device by that much threshold: NMOS gates sit lower, PMOS gates higher.
* The devices are the bit cell's own.
.subckt bitcell_shifted BL BLB WL VDDA VSS pul=0 pdl=0 pgl=0 pur=0 pdr=0 pgr=0
VSPUL GPUL QB {pul}
VSPDL QB GPDL {pdl}
VSPGL WL GPGL {pgl}
VSPUR GPUR Q {pur}
VSPDR Q GPDR {pdr}
VSPGR WL GPGR {pgr}
XPUL Q GPUL VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.0555p ad=0.1005p ps=0.74u pd=1.34u
XPDL Q GPDL VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.0855p ad=0.153p ps=0.83u pd=1.58u
XPGL BL GPGL Q VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.06675p ps=1.34u pd=0.89u
XPUR QB GPUR VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.0555p ad=0.1005p ps=0.74u pd=1.34u
XPDR QB GPDR VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.0855p ad=0.153p ps=0.83u pd=1.58u
XPGR BLB GPGR QB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.06675p ps=1.34u pd=0.89u
.ends bitcell_shifted
