* passram write path block check: column decoder, write driver, column mux and one column

.option method=gear reltol=1e-4

VDD vdd 0 {vdd}
VSS vss 0 0

* control edges through control-sized inverters, each source drawn inverted
VRD rden_n 0 pulse({vdd} 0 0.2n 50p 50p 0.5n 10n)
XRDP rden rden_n vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRDN rden rden_n vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VWR wren_n 0 pulse({vdd} 0 0.8n 50p 50p 1.3n 10n)
XWRP wren wren_n vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWRN wren wren_n vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPC pch 0 pulse({vdd} 0 1.0n 50p 50p 1.2n 10n)
XPCP pch_n pch vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPCN pch_n pch vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPA pa_n 0 pulse({vdd} 0 1.15n 50p 50p 0.6n 10n)
XPAP pa pa_n vdd vdd sg13_lv_pmos w=7.00u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XPAN pa pa_n vss vss sg13_lv_nmos w=3.00u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
VWP wpulse_n 0 pulse({vdd} 0 1.25n 50p 50p 0.75n 10n)
XWPP wpulse wpulse_n vdd vdd sg13_lv_pmos w=6.00u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XWPN wpulse wpulse_n vss vss sg13_lv_nmos w=3.00u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
CWP wpulse 0 10f

* column 0 of every bit, D = 0 from a latch output inverter
XA0P a0 vdd vdd vdd sg13_lv_pmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA0N a0 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XA1P a1 vdd vdd vdd sg13_lv_pmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA1N a1 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDP d vdd vdd vdd sg13_lv_pmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDN d vdd vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

XCD a0 a1 rden wren rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 vdd vss column_decoder

* select lines, wire estimate
CRS0 rsel_n0 0 15f
CRS1 rsel_n1 0 15f
CRS2 rsel_n2 0 15f
CRS3 rsel_n3 0 15f
CWS0 wsel0 0 15f
CWS1 wsel1 0 15f
CWS2 wsel2 0 15f
CWS3 wsel3 0 15f

* the bit under test: write driver, four column muxes and shared write lines
XWD wbl wblb d wpulse vdd vss write_driver
CWBL wbl 0 5f
CWBLB wblb 0 5f
XM0 bl blb vdd vdd wbl wblb rsel_n0 wsel0 vdd vss colmux
XM1 vdd vdd vdd vdd wbl wblb rsel_n1 wsel1 vdd vss colmux
XM2 vdd vdd vdd vdd wbl wblb rsel_n2 wsel2 vdd vss colmux
XM3 vdd vdd vdd vdd wbl wblb rsel_n3 wsel3 vdd vss colmux

* the other three bits as loads on WPULSE and the select lines
XWD1 wbl1 wblb1 d wpulse vdd vss write_driver
XWD2 wbl2 wblb2 d wpulse vdd vss write_driver
XWD3 wbl3 wblb3 d wpulse vdd vss write_driver
XL10 vdd vdd vdd vdd wbl1 wblb1 rsel_n0 wsel0 vdd vss colmux
XL11 vdd vdd vdd vdd wbl1 wblb1 rsel_n1 wsel1 vdd vss colmux
XL12 vdd vdd vdd vdd wbl1 wblb1 rsel_n2 wsel2 vdd vss colmux
XL13 vdd vdd vdd vdd wbl1 wblb1 rsel_n3 wsel3 vdd vss colmux
XL20 vdd vdd vdd vdd wbl2 wblb2 rsel_n0 wsel0 vdd vss colmux
XL21 vdd vdd vdd vdd wbl2 wblb2 rsel_n1 wsel1 vdd vss colmux
XL22 vdd vdd vdd vdd wbl2 wblb2 rsel_n2 wsel2 vdd vss colmux
XL23 vdd vdd vdd vdd wbl2 wblb2 rsel_n3 wsel3 vdd vss colmux
XL30 vdd vdd vdd vdd wbl3 wblb3 rsel_n0 wsel0 vdd vss colmux
XL31 vdd vdd vdd vdd wbl3 wblb3 rsel_n1 wsel1 vdd vss colmux
XL32 vdd vdd vdd vdd wbl3 wblb3 rsel_n2 wsel2 vdd vss colmux
XL33 vdd vdd vdd vdd wbl3 wblb3 rsel_n3 wsel3 vdd vss colmux
CWBL1 wbl1 0 5f
CWBLB1 wblb1 0 5f
CWBL2 wbl2 0 5f
CWBLB2 wblb2 0 5f
CWBL3 wbl3 0 5f
CWBLB3 wblb3 0 5f

* the column: precharge, 16 cells, bitline wire estimate
* The wire value brings each bitline to 25 fF with the devices on it.
XPRE bl blb pch_n vdd precharge
CBL bl 0 20f
CBLB blb 0 20f
XC0 bl blb wl vdd vss bitcell
XC1 bl blb vss vdd vss bitcell
XC2 bl blb vss vdd vss bitcell
XC3 bl blb vss vdd vss bitcell
XC4 bl blb vss vdd vss bitcell
XC5 bl blb vss vdd vss bitcell
XC6 bl blb vss vdd vss bitcell
XC7 bl blb vss vdd vss bitcell
XC8 bl blb vss vdd vss bitcell
XC9 bl blb vss vdd vss bitcell
XC10 bl blb vss vdd vss bitcell
XC11 bl blb vss vdd vss bitcell
XC12 bl blb vss vdd vss bitcell
XC13 bl blb vss vdd vss bitcell
XC14 bl blb vss vdd vss bitcell
XC15 bl blb vss vdd vss bitcell

* the wordline: row driver, the rest of the row and its wire estimate
XRD pa vdd wl vdd vss row_driver
CWL wl 0 10f
XW1 vdd vdd wl vdd vss bitcell
XW2 vdd vdd wl vdd vss bitcell
XW3 vdd vdd wl vdd vss bitcell
XW4 vdd vdd wl vdd vss bitcell
XW5 vdd vdd wl vdd vss bitcell
XW6 vdd vdd wl vdd vss bitcell
XW7 vdd vdd wl vdd vss bitcell
XW8 vdd vdd wl vdd vss bitcell
XW9 vdd vdd wl vdd vss bitcell
XW10 vdd vdd wl vdd vss bitcell
XW11 vdd vdd wl vdd vss bitcell
XW12 vdd vdd wl vdd vss bitcell
XW13 vdd vdd wl vdd vss bitcell
XW14 vdd vdd wl vdd vss bitcell
XW15 vdd vdd wl vdd vss bitcell

* the cell under test holds 1, the rest of the column holds 0 to load BL
.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)=0 v(xc2.q)=0 v(xc3.q)=0 v(xc4.q)=0 v(xc5.q)=0 v(xc6.q)=0 v(xc7.q)=0 v(xc8.q)=0
.ic v(xc9.q)=0 v(xc10.q)=0 v(xc11.q)=0 v(xc12.q)=0 v(xc13.q)=0 v(xc14.q)=0 v(xc15.q)=0
.ic v(xc1.qb)={vdd} v(xc2.qb)={vdd} v(xc3.qb)={vdd} v(xc4.qb)={vdd} v(xc5.qb)={vdd}
.ic v(xc6.qb)={vdd} v(xc7.qb)={vdd} v(xc8.qb)={vdd} v(xc9.qb)={vdd} v(xc10.qb)={vdd}
.ic v(xc11.qb)={vdd} v(xc12.qb)={vdd} v(xc13.qb)={vdd} v(xc14.qb)={vdd} v(xc15.qb)={vdd}
.ic v(xw1.q)=0 v(xw2.q)=0 v(xw3.q)=0 v(xw4.q)=0 v(xw5.q)=0 v(xw6.q)=0 v(xw7.q)=0 v(xw8.q)=0
.ic v(xw9.q)=0 v(xw10.q)=0 v(xw11.q)=0 v(xw12.q)=0 v(xw13.q)=0 v(xw14.q)=0 v(xw15.q)=0
.ic v(xw1.qb)={vdd} v(xw2.qb)={vdd} v(xw3.qb)={vdd} v(xw4.qb)={vdd} v(xw5.qb)={vdd}
.ic v(xw6.qb)={vdd} v(xw7.qb)={vdd} v(xw8.qb)={vdd} v(xw9.qb)={vdd} v(xw10.qb)={vdd}
.ic v(xw11.qb)={vdd} v(xw12.qb)={vdd} v(xw13.qb)={vdd} v(xw14.qb)={vdd} v(xw15.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(rden) v(rsel_n0) v(wren) v(wsel0) v(wpulse) v(wl) v(bl) v(xc0.q) v(xc0.qb)
tran 2p 3.2n

let supply = v(vdd)[0]
let half = supply / 2
let floor = 0.1
let rsel_fall = -1
let rsel_rise = -1
let wsel_rise = -1
let wsel_fall = -1
let bl_low = -1
let q_fall = -1
let qb_rise = -1
let wl_fall = -1
meas tran rsel_fall trig v(rden) val=half rise=1 targ v(rsel_n0) val=half fall=1
meas tran rsel_rise trig v(rden) val=half fall=1 targ v(rsel_n0) val=half rise=1
meas tran wsel_rise trig v(wren) val=half rise=1 targ v(wsel0) val=half rise=1
meas tran wsel_fall trig v(wren) val=half fall=1 targ v(wsel0) val=half fall=1
meas tran bl_low trig v(wpulse) val=half rise=1 targ v(bl) val=floor fall=1
meas tran q_fall trig v(wpulse) val=half rise=1 targ v(xc0.q) val=half fall=1
meas tran qb_rise trig v(wpulse) val=half rise=1 targ v(xc0.qb) val=half rise=1
meas tran wl_fall trig v(wpulse) val=half rise=1 targ v(wl) val=half fall=1
meas tran q_end find v(xc0.q) at=3.1n

if rsel_fall <= 0 or rsel_rise <= 0 or wsel_rise <= 0 or wsel_fall <= 0
  echo "write: a select measure is missing"
  quit 1
end
if bl_low <= 0 or q_fall <= 0 or qb_rise <= 0 or wl_fall <= 0
  echo "write: the cell was not written"
  quit 1
end
if q_end > half
  echo "write: the cell flipped back"
  quit 1
end

let flip = q_fall
if qb_rise > q_fall
  let flip = qb_rise
end
let rsel_fall_ps = rsel_fall * 1e12
let rsel_rise_ps = rsel_rise * 1e12
let wsel_rise_ps = wsel_rise * 1e12
let wsel_fall_ps = wsel_fall * 1e12
let bl_low_ps = bl_low * 1e12
let flip_ps = flip * 1e12
let margin_ps = (wl_fall - flip) * 1e12
echo "rden_to_rsel_fall_ps = $&rsel_fall_ps"
echo "rden_to_rsel_rise_ps = $&rsel_rise_ps"
echo "wren_to_wsel_rise_ps = $&wsel_rise_ps"
echo "wren_to_wsel_fall_ps = $&wsel_fall_ps"
echo "bitline_low_ps = $&bl_low_ps"
echo "flip_ps = $&flip_ps"
echo "flip_to_wl_fall_ps = $&margin_ps"
quit 0
.endc

.end
