* passram output latch and sense-done detect
.subckt output_latch OUT OUTB Q DONE VDD VSS

* input inverters
* OUT and OUTB see only these inverters and the done gate, whose states do not depend on Q. A latch
* gate hung directly on OUT and OUTB gave the sense amplifier a 15 mV offset that followed the last Q.
XSP SET OUTB VDD VDD sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ trips below the common sag of OUT and OUTB
XSN SET OUTB VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ trips below the common sag of OUT and OUTB
XRP RST OUT VDD VDD sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ matches XSP
XRN RST OUT VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ matches XSN
XBP SETB SET VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ drives the pin PMOS gate
XBN SETB SET VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ falls fast on a read of 1

* pin driver, on only while the sense amplifier holds a result
XQP Q SETB VDD VDD sg13_lv_pmos w=2.00u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 20 fF pin load
XQN Q RST VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 20 fF pin load

* keeper holds Q while both sense outputs are high
XKP QK Q VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKN QK Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHP Q QK VDD VDD sg13_lv_pmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak, overridden by the pin driver
XHN Q QK VSS VSS sg13_lv_nmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak, overridden by the pin driver

* sense done, high once OUT or OUTB is low
XDP1 DONE OUT VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u  $ one gate load for the done AND
XDP2 DONE OUTB VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.057p ad=0.102p ps=0.98u pd=1.28u  $ one gate load for the done AND
XDN1 DONE OUT DN1 VSS sg13_lv_nmos w=0.30u l=0.13u as=0.057p ad=0.102p ps=0.98u pd=1.28u  $ two stacks in opposite order load OUT and OUTB alike
XDN2 DN1 OUTB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u  $ two stacks in opposite order load OUT and OUTB alike
XDN3 DONE OUTB DN2 VSS sg13_lv_nmos w=0.30u l=0.13u as=0.057p ad=0.102p ps=0.98u pd=1.28u  $ two stacks in opposite order load OUT and OUTB alike
XDN4 DN2 OUT VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u  $ two stacks in opposite order load OUT and OUTB alike

.ends output_latch
