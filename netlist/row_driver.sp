* passram row driver
.subckt row_driver PA PB WLOFF WL VDD VSS

* select NAND
* PA sits next to the output because it arrives last, and the NMOS are wide
* against the PMOS because the rising wordline is the timed edge.
XNA SEL_N PA MID VSS sg13_lv_nmos w=3.00u l=0.13u as=0.57p ad=1.02p ps=6.38u pd=6.68u $ PA to WL 99 ps at ss
XNB MID PB VSS VSS sg13_lv_nmos w=3.00u l=0.13u as=1.02p ad=0.57p ps=6.68u pd=6.38u $ matches XNA in the stack
XPA SEL_N PA VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=2.38u $ wordline fall, small PA load
XPB SEL_N PB VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=2.38u $ as XPA

* wordline NOR of SEL_N and WLOFF
* WLOFF rises at a read's sense enable and takes the wordline down at once, so that
* the bitline stops near the split instead of running down to 0 V.
XWK WL_0 WLOFF VDD VDD sg13_lv_pmos w=8.00u l=0.13u as=2.72p ad=1.52p ps=16.68u pd=16.38u $ in series with XWP, both twice the old inverter's 4 um
XWP WL SEL_N WL_0 VDD sg13_lv_pmos w=8.00u l=0.13u as=1.52p ad=2.72p ps=16.38u pd=16.68u $ 20 fF wordline, 65 ps slew at ss
XWN WL SEL_N VSS VSS sg13_lv_nmos w=2.00u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wordline off ahead of the write driver
XWO WL WLOFF VSS VSS sg13_lv_nmos w=2.00u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wordline off at a read's sense enable
.ends row_driver
