* passram wordline block check: PA gate, row driver and one loaded wordline

.param pwlen = 0.5n
.param wlen_high = 1.5n
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}
VSS vss 0 0

* WLEN from a control-sized inverter
VWLN wlen_n 0 pulse({vdd} 0 {pwlen} 50p 50p {wlen_high} 10n)
XDWP wlen wlen_n vdd vdd sg13_lv_pmos w=3.00u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XDWN wlen wlen_n vss vss sg13_lv_nmos w=1.50u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* address 0 from latch output inverters
XL2P a2 vdd vdd vdd sg13_lv_pmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2N a2 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL3P a3 vdd vdd vdd sg13_lv_pmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL3N a3 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL4P a4 vdd vdd vdd sg13_lv_pmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL4N a4 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL5P a5 vdd vdd vdd sg13_lv_pmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL5N a5 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

XPRE a2 a3 a4 a5 wlen pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vdd vss predecoder

* predecode lines, wire estimate
CPA0 pa0 0 8f
CPA1 pa1 0 8f
CPA2 pa2 0 8f
CPA3 pa3 0 8f
CPB0 pb0 0 8f
CPB1 pb1 0 8f
CPB2 pb2 0 8f
CPB3 pb3 0 8f

* all 16 row drivers, row = 4 * j + i
XR0 pa0 pb0 vss wl0 vdd vss row_driver
XR1 pa1 pb0 vss wl1 vdd vss row_driver
XR2 pa2 pb0 vss wl2 vdd vss row_driver
XR3 pa3 pb0 vss wl3 vdd vss row_driver
XR4 pa0 pb1 vss wl4 vdd vss row_driver
XR5 pa1 pb1 vss wl5 vdd vss row_driver
XR6 pa2 pb1 vss wl6 vdd vss row_driver
XR7 pa3 pb1 vss wl7 vdd vss row_driver
XR8 pa0 pb2 vss wl8 vdd vss row_driver
XR9 pa1 pb2 vss wl9 vdd vss row_driver
XR10 pa2 pb2 vss wl10 vdd vss row_driver
XR11 pa3 pb2 vss wl11 vdd vss row_driver
XR12 pa0 pb3 vss wl12 vdd vss row_driver
XR13 pa1 pb3 vss wl13 vdd vss row_driver
XR14 pa2 pb3 vss wl14 vdd vss row_driver
XR15 pa3 pb3 vss wl15 vdd vss row_driver

* unselected wordlines, lumped wordline estimate
CWL1 wl1 0 20f
CWL2 wl2 0 20f
CWL3 wl3 0 20f
CWL4 wl4 0 20f
CWL5 wl5 0 20f
CWL6 wl6 0 20f
CWL7 wl7 0 20f
CWL8 wl8 0 20f
CWL9 wl9 0 20f
CWL10 wl10 0 20f
CWL11 wl11 0 20f
CWL12 wl12 0 20f
CWL13 wl13 0 20f
CWL14 wl14 0 20f
CWL15 wl15 0 20f

* selected wordline, 16 precharged cells and its wire estimate
CWIRE wl0 0 10f
XC0 vdd vdd wl0 vdd vss bitcell
XC1 vdd vdd wl0 vdd vss bitcell
XC2 vdd vdd wl0 vdd vss bitcell
XC3 vdd vdd wl0 vdd vss bitcell
XC4 vdd vdd wl0 vdd vss bitcell
XC5 vdd vdd wl0 vdd vss bitcell
XC6 vdd vdd wl0 vdd vss bitcell
XC7 vdd vdd wl0 vdd vss bitcell
XC8 vdd vdd wl0 vdd vss bitcell
XC9 vdd vdd wl0 vdd vss bitcell
XC10 vdd vdd wl0 vdd vss bitcell
XC11 vdd vdd wl0 vdd vss bitcell
XC12 vdd vdd wl0 vdd vss bitcell
XC13 vdd vdd wl0 vdd vss bitcell
XC14 vdd vdd wl0 vdd vss bitcell
XC15 vdd vdd wl0 vdd vss bitcell

* checkerboard in the row
.ic v(xc0.q)=0 v(xc1.q)={vdd} v(xc2.q)=0 v(xc3.q)={vdd}
.ic v(xc4.q)=0 v(xc5.q)={vdd} v(xc6.q)=0 v(xc7.q)={vdd}
.ic v(xc8.q)=0 v(xc9.q)={vdd} v(xc10.q)=0 v(xc11.q)={vdd}
.ic v(xc12.q)=0 v(xc13.q)={vdd} v(xc14.q)=0 v(xc15.q)={vdd}
.ic v(xc0.qb)={vdd} v(xc1.qb)=0 v(xc2.qb)={vdd} v(xc3.qb)=0
.ic v(xc4.qb)={vdd} v(xc5.qb)=0 v(xc6.qb)={vdd} v(xc7.qb)=0
.ic v(xc8.qb)={vdd} v(xc9.qb)=0 v(xc10.qb)={vdd} v(xc11.qb)=0
.ic v(xc12.qb)={vdd} v(xc13.qb)=0 v(xc14.qb)={vdd} v(xc15.qb)=0

.control
set num_threads=1
save v(vdd) v(wlen) v(pa0) v(wl0) v(wl4)
tran 2p 3n

let supply = v(vdd)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let wlen_rise = -1
let wlen_fall = -1
let pa_rise = -1
let wl_rise = -1
let wl_fall = -1
let pa_wl = -1
let wl_slew = -1
meas tran wlen_rise trig v(wlen) val=half rise=1 targ v(wl0) val=half rise=1
meas tran wlen_fall trig v(wlen) val=half fall=1 targ v(wl0) val=half fall=1
meas tran pa_rise trig v(wlen) val=half rise=1 targ v(pa0) val=half rise=1
meas tran pa_wl trig v(pa0) val=half rise=1 targ v(wl0) val=half rise=1
meas tran wl_slew trig v(wl0) val=low rise=1 targ v(wl0) val=high rise=1
meas tran wl_fall_slew trig v(wl0) val=high fall=1 targ v(wl0) val=low fall=1
meas tran wl4_peak max v(wl4)

if wlen_rise <= 0 or wlen_fall <= 0 or pa_rise <= 0 or pa_wl <= 0 or wl_slew <= 0
  echo "wordline: a measure is missing"
  quit 1
end

let wlen_rise_ps = wlen_rise * 1e12
let wlen_fall_ps = wlen_fall * 1e12
let pa_rise_ps = pa_rise * 1e12
let pa_wl_ps = pa_wl * 1e12
let slew_ps = wl_slew * 1e12
let fall_slew_ps = wl_fall_slew * 1e12
let wl4_mv = wl4_peak * 1e3
echo "wlen_to_wl_rise_ps = $&wlen_rise_ps"
echo "wlen_to_wl_fall_ps = $&wlen_fall_ps"
echo "wlen_to_pa_rise_ps = $&pa_rise_ps"
echo "pa_to_wl_rise_ps = $&pa_wl_ps"
echo "wl_rise_slew_ps = $&slew_ps"
echo "wl_fall_slew_ps = $&fall_slew_ps"
echo "unselected_wl_peak_mv = $&wl4_mv"
quit 0
.endc

.end
