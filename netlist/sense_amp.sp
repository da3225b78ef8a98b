* passram StrongARM sense amplifier
.subckt sense_amp SBL SBLB SAE OUT OUTB VDD VSS

* tail
XTAIL TAIL SAE VSS VSS sg13_lv_nmos w=2.00u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ strong, so that the pair sets the decision time

* input pair
XINL XL SBL TAIL VSS sg13_lv_nmos w=4.00u l=0.18u as=0.76p ad=1.36p ps=8.38u pd=8.68u  $ 0.72 um2 for offset, wide for gain at a high input common mode
XINR XR SBLB TAIL VSS sg13_lv_nmos w=4.00u l=0.18u as=0.76p ad=1.36p ps=8.38u pd=8.68u  $ 0.72 um2 for offset, wide for gain at a high input common mode

* cross-coupled pair
XNL OUTB OUT XL VSS sg13_lv_nmos w=3.00u l=0.30u as=0.57p ad=1.02p ps=6.38u pd=6.68u  $ 0.9 um2, the input stage gains only about 1 over this pair
XNR OUT OUTB XR VSS sg13_lv_nmos w=3.00u l=0.30u as=0.57p ad=1.02p ps=6.38u pd=6.68u  $ 0.9 um2, the input stage gains only about 1 over this pair
XPL OUTB OUT VDD VDD sg13_lv_pmos w=1.50u l=0.15u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ restores the losing side fast after the common sag
XPR OUT OUTB VDD VDD sg13_lv_pmos w=1.50u l=0.15u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ restores the losing side fast after the common sag

* reset while SAE is low
XROL OUTB SAE VDD VDD sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ resets OUTB within the precharge phase
XROR OUT SAE VDD VDD sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ resets OUT within the precharge phase
XRXL XL SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ resets XL so that no charge is left from the last read
XRXR XR SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ resets XR so that no charge is left from the last read

.ends sense_amp
