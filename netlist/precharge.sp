* passram bitline precharge and equalizer
.subckt precharge BL BLB PCH_N VDD
XPL BL PCH_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 25 fF from 0 V to 20 mV below VDD in 0.7 ns at ss
XPR BLB PCH_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 25 fF from 0 V to 20 mV below VDD in 0.7 ns at ss
XEQ BL PCH_N BLB VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ shares the high line's charge, and its mismatch only offsets the split by leakage
.ends precharge
