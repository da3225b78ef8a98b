passram read path block check: precharge recovery, decision and Q delay on a column of bit cells

.param tedge=50p
.param cline=25f
.param isplit=16.5u
.param tsae=0.88n

VDD vdd 0 {vdd}

* controls through 1 kohm, read cycles of 2.5 ns
* PCH_N rises at 0.6 ns and PA at 0.65 ns. SAE, RSEL_N and WLOFF rise together at tsae, 155 ps after
* the wordline at tt, which gives the access bench's split of about 220 mV there. The times are fixed,
* so the split is smaller at the slow corners, where the macro's replica would wait longer.
VPCH pch_src 0 pulse(0 {vdd} 0.6n {tedge} {tedge} 1.6n 2.5n)
RPCH pch_src pch_n 1k
VSAE sae_src 0 pulse(0 {vdd} {tsae} {tedge} {tedge} {2.2n-tsae} 2.5n)
RSAE sae_src sae 1k
VRSEL rsel_src 0 pulse(0 {vdd} {tsae} {tedge} {tedge} {2.2n-tsae} 2.5n)
RRSEL rsel_src rsel_n 1k
VWLOFF wloff_src 0 pulse(0 {vdd} {tsae} {tedge} {tedge} {2.2n-tsae} 2.5n)
RWLOFF wloff_src wloff 1k

* wordlines: row 0 in the first and third cycles, row 1 in the second
VPA0 pa0_src 0 pulse(0 {vdd} 0.65n {tedge} {tedge} 1.3n 5n)
RPA0 pa0_src pa0 1k
VPA1 pa1_src 0 pulse(0 {vdd} 3.15n {tedge} {tedge} 1.3n 5n)
RPA1 pa1_src pa1 1k
XR0 pa0 vdd wloff wl0 vdd 0 row_driver
XR1 pa1 vdd wloff wl1 vdd 0 row_driver
CWL0 wl0 0 10f $ wire estimate, 17 columns
CWL1 wl1 0 10f $ wire estimate, 17 columns

* gate load of the other 15 columns' access devices on WL0
XG0_0 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ bit cell access device
XG0_1 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_2 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_3 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_4 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_5 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_6 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_7 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_8 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_9 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_10 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_11 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_12 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_13 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_14 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_15 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_16 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_17 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_18 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_19 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_20 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_21 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_22 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_23 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_24 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_25 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_26 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_27 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_28 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0_29 0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* gate load of the other 15 columns' access devices on WL1
XG1_0 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ bit cell access device
XG1_1 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_2 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_3 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_4 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_5 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_6 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_7 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_8 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_9 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_10 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_11 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_12 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_13 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_14 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_15 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_16 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_17 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_18 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_19 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_20 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_21 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_22 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_23 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_24 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_25 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_26 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_27 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_28 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1_29 0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* column of 16 cells, rows 2 to 15 off
CBL bl 0 9f $ wire estimate, as the schematic columns carry
CBLB blb 0 9f $ wire estimate, as the schematic columns carry
XC0 bl blb wl0 vdd 0 bitcell
XC1 bl blb wl1 vdd 0 bitcell
XC2 bl blb 0 vdd 0 bitcell
XC3 bl blb 0 vdd 0 bitcell
XC4 bl blb 0 vdd 0 bitcell
XC5 bl blb 0 vdd 0 bitcell
XC6 bl blb 0 vdd 0 bitcell
XC7 bl blb 0 vdd 0 bitcell
XC8 bl blb 0 vdd 0 bitcell
XC9 bl blb 0 vdd 0 bitcell
XC10 bl blb 0 vdd 0 bitcell
XC11 bl blb 0 vdd 0 bitcell
XC12 bl blb 0 vdd 0 bitcell
XC13 bl blb 0 vdd 0 bitcell
XC14 bl blb 0 vdd 0 bitcell
XC15 bl blb 0 vdd 0 bitcell

* read path: reads of 0, 1, 0
XPCHB bl blb pch_n vdd precharge
XMUX0 bl blb sbl sblb vdd vdd rsel_n 0 vdd 0 colmux
XMUX1 vdd vdd sbl sblb vdd vdd vdd 0 vdd 0 colmux
XMUX2 vdd vdd sbl sblb vdd vdd vdd 0 vdd 0 colmux
XMUX3 vdd vdd sbl sblb vdd vdd vdd 0 vdd 0 colmux
XPCHS sbl sblb pch_n vdd precharge
XSA sbl sblb sae out outb vdd 0 sense_amp
XOL out outb q done vdd 0 output_latch
CQ q 0 20f
CDONE done 0 5f

* cell states
* Rows 2 to 15 hold 1, so that their leakage onto BLB works against the two reads of 0.
.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0

* precharge stress on two pairs of their own, each a whole 25 fF bitline
* The read pair's split is drawn by a current sink, so that it is the split budget's 300 mV at every
* corner, where the cells' split follows the fixed SAE time.
* recovery after a read, 300 mV split
CRL rbl 0 {cline}
CRLB rblb 0 {cline}
XPCHR rbl rblb pch_n vdd precharge
IRLB rblb 0 pwl(0.7n 0 0.75n {isplit} 1.2n {isplit} 1.25n 0)

* recovery after a write, one line pulled to 0 V by a write driver
CWL wbl 0 {cline}
CWLB wblb 0 {cline}
XPCHW wbl wblb pch_n vdd precharge
VWP wp_src 0 pwl(0 0 0.7n 0 0.75n {vdd} 2.1n {vdd} 2.15n 0)
RWP wp_src wp 1k
XWD wblb wp 0 0 sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(pch_n) v(wl0) v(bl) v(blb) v(sae) v(outb) v(out) v(q) v(done) v(rbl) v(rblb) v(wbl) v(wblb) v(sbl) v(sblb)
tran 5p 7.5n
let vfull = @vdd[dc]
let vhalf = vfull / 2
let vnear = vfull - 0.02
let vlow = 0.1 * vfull
let vhigh = 0.9 * vfull

* Every measure starts at -1 and a figure is printed only when its measures were found, so
* that a read path that returns the wrong data still runs through and prints read_errors.
let t_pch = -1
let t_read = -1
let t_write = -1
let t_sense = -1
let t_cell = -1
let v_bl_before = -1
let v_rblb_before = -1
let v_wblb_before = -1
let t_wl = -1
let t_sae_first = -1
let t_sae1 = -1
let t_outb1 = -1
let t_q1 = -1
let t_done1 = -1
let t_sae0 = -1
let t_out0 = -1
let t_q0 = -1
let level_first = -1
let level_second = -1
let level_third = -1

* precharge recovery from PCH_N falling at 2.3 ns, on the lower line of each pair, the read column's too
* The equalizer first pulls the high line down, so each pair is judged on min(a, b) = (a + b - |a - b|) / 2.
let read_low = (v(rbl) + v(rblb) - abs(v(rbl) - v(rblb))) / 2
let write_low = (v(wbl) + v(wblb) - abs(v(wbl) - v(wblb))) / 2
let sense_low = (v(sbl) + v(sblb) - abs(v(sbl) - v(sblb))) / 2
let cell_low = (v(bl) + v(blb) - abs(v(bl) - v(blb))) / 2
meas tran t_pch when v(pch_n)=$&vhalf fall=1
meas tran t_read when read_low=$&vnear rise=last
meas tran t_write when write_low=$&vnear rise=last
meas tran v_rblb_before find v(rblb) at=2.2n
meas tran v_wblb_before find v(wblb) at=2.2n
meas tran v_bl_before find v(bl) at=2.2n
if t_pch gt 0
  meas tran t_sense when sense_low=$&vnear rise=1 from=$&t_pch
  meas tran t_cell when cell_low=$&vnear rise=1 from=$&t_pch
end
if (t_pch gt 0) and (t_read gt 0) and (t_write gt 0) and (t_sense gt 0) and (t_cell gt 0)
  let read_recover_ps = 1e12 * (t_read - t_pch)
  let write_recover_ps = 1e12 * (t_write - t_pch)
  let sense_recover_ps = 1e12 * (t_sense - t_pch)
  let cell_recover_ps = 1e12 * (t_cell - t_pch)
  echo "read_recover_ps = $&read_recover_ps"
  echo "write_recover_ps = $&write_recover_ps"
  echo "sense_recover_ps = $&sense_recover_ps"
  echo "cell_recover_ps = $&cell_recover_ps"
end
if v_bl_before gt -1
  let cell_swing_mv = 1000 * (vfull - v_bl_before)
  echo "cell_swing_mv = $&cell_swing_mv"
end
if (v_rblb_before gt -1) and (v_wblb_before gt -1)
  let read_split_mv = 1000 * (vfull - v_rblb_before)
  let write_low_mv = 1000 * v_wblb_before
  echo "read_split_mv = $&read_split_mv"
  echo "write_low_mv = $&write_low_mv"
end

* split at SAE 50% of each read, SBL minus SBLB
meas tran t_wl when v(wl0)=$&vhalf rise=1
meas tran t_sae_first when v(sae)=$&vhalf rise=1
meas tran t_sae1 when v(sae)=$&vhalf rise=2
meas tran t_sae0 when v(sae)=$&vhalf rise=3
if (t_wl gt 0) and (t_sae_first gt 0)
  let wordline_sae_ps = 1e12 * (t_sae_first - t_wl)
  echo "wordline_sae_ps = $&wordline_sae_ps"
end
if (t_sae_first gt 0) and (t_sae1 gt 0) and (t_sae0 gt 0)
  let sense_split = v(sbl) - v(sblb)
  meas tran split_first find sense_split at=$&t_sae_first
  meas tran split_second find sense_split at=$&t_sae1
  meas tran split_third find sense_split at=$&t_sae0
  let split_first_mv = 1000 * split_first
  let split_second_mv = 1000 * split_second
  let split_third_mv = 1000 * split_third
  echo "split_first_mv = $&split_first_mv"
  echo "split_second_mv = $&split_second_mv"
  echo "split_third_mv = $&split_third_mv"
end

* second read (1) and third read (0), from SAE at 50%
if (t_sae1 gt 0) and (t_sae0 gt 0)
  meas tran t_outb1 when v(outb)=$&vhalf fall=1 from=$&t_sae1
  meas tran t_q1 when v(q)=$&vhigh rise=1 from=$&t_sae1 to=$&t_sae0
  meas tran t_done1 when v(done)=$&vhalf rise=1 from=$&t_sae1
  meas tran t_out0 when v(out)=$&vhalf fall=1 from=$&t_sae0
  meas tran t_q0 when v(q)=$&vlow fall=1 from=$&t_sae0
end
if (t_outb1 gt 0) and (t_out0 gt 0)
  let decide1_ps = 1e12 * (t_outb1 - t_sae1)
  let decide0_ps = 1e12 * (t_out0 - t_sae0)
  echo "decide1_ps = $&decide1_ps"
  echo "decide0_ps = $&decide0_ps"
end
if (t_q1 gt 0) and (t_q0 gt 0)
  let q1_ps = 1e12 * (t_q1 - t_sae1)
  let q0_ps = 1e12 * (t_q0 - t_sae0)
  echo "q1_ps = $&q1_ps"
  echo "q0_ps = $&q0_ps"
end
if t_done1 gt 0
  let done_ps = 1e12 * (t_done1 - t_sae1)
  echo "done_ps = $&done_ps"
end

* read data: Q of the reads of 0, 1 and 0, each sampled just before the next cycle
meas tran level_first find v(q) at=2.45n
meas tran level_second find v(q) at=4.95n
meas tran level_third find v(q) at=7.45n
if (level_first gt -1) and (level_second gt -1) and (level_third gt -1)
  let read_errors = (level_first gt vhalf) + (level_second lt vhalf) + (level_third gt vhalf)
  echo "read_errors = $&read_errors"
end
quit 0
.endc
.end
