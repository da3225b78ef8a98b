* passram write driver
.subckt write_driver WBL WBLB D WPULSE VDD VSS

* data complement
* DB is kicked down by the tail through XD0, so the inverter is stiffer than
* its load would suggest.
XIP DB D VDD VDD sg13_lv_pmos w=3.00u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ holds DB against tail coupling
XIN DB D VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ D is static during the pulse

* pull-downs on a shared tail
XT TAIL WPULSE VSS VSS sg13_lv_nmos w=10.00u l=0.13u as=3.4p ad=1.9p ps=20.68u pd=20.38u $ bitline below 100 mV in 150 ps at sf
XD1 WBLB D TAIL VSS sg13_lv_nmos w=8.00u l=0.13u as=1.52p ad=2.72p ps=16.38u pd=16.68u $ in series with XT and the mux
XD0 WBL DB TAIL VSS sg13_lv_nmos w=8.00u l=0.13u as=1.52p ad=2.72p ps=16.38u pd=16.68u $ in series with XT and the mux

* hold PMOS, off during the pulse
XHL WBL WPULSE VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, restores WBL only
XHR WBLB WPULSE VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, restores WBLB only
.ends write_driver
