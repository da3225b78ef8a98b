* passram 6T bit cell
* Junctions are the drawn tile's as extracted: the contacts widen the 0.15 um devices to 0.3 um, every
* boundary contact is shared with the mirrored neighbour, and the BL and BLB sides take the mean of a
* column, in which the four rows beside a tie row have their bitline contact alone.
.subckt bitcell BL BLB WL VDDA VSS
* minimum pull-up, write margin is ample at sf
XPUL Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.0555p ad=0.1005p ps=0.74u pd=1.34u
* cell ratio 3 against PG for SVNM at mean - 4 sigma at fs
XPDL Q QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.0855p ad=0.153p ps=0.83u pd=1.58u
* minimum access device, read current well above 20 uA at ss
XPGL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.06675p ps=1.34u pd=0.89u

* minimum pull-up, write margin is ample at sf
XPUR QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.0555p ad=0.1005p ps=0.74u pd=1.34u
* cell ratio 3 against PG for SVNM at mean - 4 sigma at fs
XPDR QB Q VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.0855p ad=0.153p ps=0.83u pd=1.58u
* minimum access device, read current well above 20 uA at ss
XPGR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.06675p ps=1.34u pd=0.89u
.ends bitcell
