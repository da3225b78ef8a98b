* passram 6T bit cell
* NMOS junctions take 0.19 um of shared diffusion, PMOS junctions 0.34 um of end diffusion.
.subckt bitcell BL BLB WL VDDA VSS
* minimum pull-up, write margin is ample at sf
XPUL Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* cell ratio 3 against PG for SVNM at mean - 4 sigma at fs
XPDL Q QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.0855p ad=0.0855p ps=1.28u pd=1.28u
* minimum access device, read current well above 20 uA at ss
XPGL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.68u pd=0.68u

* minimum pull-up, write margin is ample at sf
XPUR QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* cell ratio 3 against PG for SVNM at mean - 4 sigma at fs
XPDR QB Q VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.0855p ad=0.0855p ps=1.28u pd=1.28u
* minimum access device, read current well above 20 uA at ss
XPGR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.68u pd=0.68u
.ends bitcell
