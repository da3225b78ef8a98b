* passram column mux
.subckt colmux BL BLB SBL SBLB WBL WBLB RSEL_N WSEL VDD VSS
XRL BL RSEL_N SBL VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRR BLB RSEL_N SBLB VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWL BL WSEL WBL VSS sg13_lv_nmos w=5.00u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ sized with the write driver, 150 ps at sf
XWR BLB WSEL WBLB VSS sg13_lv_nmos w=5.00u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ sized with the write driver, 150 ps at sf
.ends colmux
