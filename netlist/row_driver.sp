* passram row driver
.subckt row_driver PA PB WL VDD VSS

* select NAND
* PA sits next to the output because it arrives last, and the NMOS are wide
* against the PMOS because the rising wordline is the timed edge.
XNA SEL_N PA MID VSS sg13_lv_nmos w=3.00u l=0.13u as=0.57p ad=1.02p ps=6.38u pd=6.68u $ PA to WL 99 ps at ss
XNB MID PB VSS VSS sg13_lv_nmos w=3.00u l=0.13u as=1.02p ad=0.57p ps=6.68u pd=6.38u $ matches XNA in the stack
XPA SEL_N PA VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=2.38u $ wordline fall, small PA load
XPB SEL_N PB VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=2.38u $ as XPA

* wordline inverter
XWP WL SEL_N VDD VDD sg13_lv_pmos w=4.00u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 fF wordline, 65 ps slew at ss
XWN WL SEL_N VSS VSS sg13_lv_nmos w=2.00u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wordline off ahead of the write driver
.ends row_driver
