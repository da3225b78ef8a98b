passram slice: write and read row 15 of column 0 against fifteen cells that hold the opposite value
.include $ROOT/netlist/bitcell.sp
.include $ROOT/netlist/precharge.sp
.include $ROOT/netlist/colmux.sp
.include $ROOT/netlist/column.sp
.include $ROOT/netlist/output_latch.sp

* Rows 0 to 14 and the other columns hold the value others. Row 15 starts at it too,
* and is then written and read with the opposite value.
.param others=0
.param tedge=50p
.param twrite=1n tread=4n
* wordline input to SAE input, set so that the split at tt is near the macro's (about 200 mV) and
* kept at every corner, so that the slow corners see less split than the replica gives them
.param tsense=0.1n

* supplies
VVDD VDD 0 {vdd}
VVDDA VDDA 0 {vdd}

* the slice, column 0 of the bit
X1 BL0 BLB0 SBL SBLB WBL WBLB OUT OUTB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_N RSEL_N0 WSEL0 SAE D WPULSE VDD VDDA 0 slice

* columns 1 to 3 of the bit, deselected
XCOL1 BL1 BLB1 SBL SBLB WBL WBLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_N VDD 0 VDD VDDA 0 column
XCOL2 BL2 BLB2 SBL SBLB WBL WBLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_N VDD 0 VDD VDDA 0 column
XCOL3 BL3 BLB3 SBL SBLB WBL WBLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_N VDD 0 VDD VDDA 0 column

* output latch and its loads
XOL OUT OUTB Q DONE VDD 0 output_latch
CQ Q 0 20f $ pin load
CDONE DONE 0 5f $ sense-done gate in the control block

* wire estimates as netlist/levels.py puts them in the bit, array and macro levels, where the
* shared lines keep only the part outside the drawn slices
CBL1 BL1 0 9f
CBLB1 BLB1 0 9f
CBL2 BL2 0 9f
CBLB2 BLB2 0 9f
CBL3 BL3 0 9f
CBLB3 BLB3 0 9f
CSBL SBL 0 1.59f
CSBLB SBLB 0 1.59f
CWBL WBL 0 1.59f
CWBLB WBLB 0 1.59f
CPCH PCH_N 0 6.38f
CSAE SAE 0 6.38f
CWP WPULSE 0 6.38f
CRSEL RSEL_N0 0 6.38f
CWSEL WSEL0 0 6.38f
CWL0 WL0 0 7.65f
CWL1 WL1 0 7.65f
CWL2 WL2 0 7.65f
CWL3 WL3 0 7.65f
CWL4 WL4 0 7.65f
CWL5 WL5 0 7.65f
CWL6 WL6 0 7.65f
CWL7 WL7 0 7.65f
CWL8 WL8 0 7.65f
CWL9 WL9 0 7.65f
CWL10 WL10 0 7.65f
CWL11 WL11 0 7.65f
CWL12 WL12 0 7.65f
CWL13 WL13 0 7.65f
CWL14 WL14 0 7.65f
CWL15 WL15 0 7.65f

* control edges, each through 1 kohm into an inverter sized as the stage that drives it in the macro
* The write sets up D, turns precharge off, raises WSEL and WPULSE and then the wordline, and
* ends with the wordline, WPULSE and WSEL falling in that order before precharge returns. The
* read turns precharge off, takes RSEL_N low and raises the wordline, raises SAE and RSEL_N
* together, then drops the wordline and returns precharge while SAE is still high.
VPCHI PCHI_S 0 pwl(0 {vdd} {twrite} {vdd} {twrite+tedge} 0 {twrite+1.8n} 0 {twrite+1.8n+tedge} {vdd}
+ {tread} {vdd} {tread+tedge} 0 {tread+tsense+0.8n} 0 {tread+tsense+0.8n+tedge} {vdd})
RPCHI PCHI_S PCHI 1k
VWSELI WSELI_S 0 pwl(0 {vdd} {twrite+0.1n} {vdd} {twrite+0.1n+tedge} 0 {twrite+1.6n} 0 {twrite+1.6n+tedge} {vdd})
RWSELI WSELI_S WSELI 1k
VWPI WPI_S 0 pwl(0 {vdd} {twrite+0.1n} {vdd} {twrite+0.1n+tedge} 0 {twrite+1.4n} 0 {twrite+1.4n+tedge} {vdd})
RWPI WPI_S WPI 1k
VDI DI_S 0 pwl(0 {(1-others)*vdd} {twrite-0.6n} {(1-others)*vdd} {twrite-0.6n+tedge} {others*vdd})
RDI DI_S DI 1k
VRSELI RSELI_S 0 pwl(0 0 {tread+0.1n} 0 {tread+0.1n+tedge} {vdd} {tread+0.2n+tsense} {vdd} {tread+0.2n+tsense+tedge} 0)
RRSELI RSELI_S RSELI 1k
VSAEI SAEI_S 0 pwl(0 {vdd} {tread+0.2n+tsense} {vdd} {tread+0.2n+tsense+tedge} 0 {tread+tsense+1.2n} 0 {tread+tsense+1.2n+tedge} {vdd})
RSAEI SAEI_S SAEI 1k
VWLI WLI_S 0 pwl(0 {vdd} {twrite+0.2n} {vdd} {twrite+0.2n+tedge} 0 {twrite+1.2n} 0 {twrite+1.2n+tedge} {vdd}
+ {tread+0.2n} {vdd} {tread+0.2n+tedge} 0 {tread+0.3n+tsense} 0 {tread+0.3n+tsense+tedge} {vdd})
RWLI WLI_S WLI 1k

* control output stages
XPCHP PCH_N PCHI VDD VDD sg13_lv_pmos w=6.00u l=0.13u as=2.040p ad=2.040p ps=12.68u pd=12.68u $ control's PCH_N stage
XPCHN PCH_N PCHI 0 0 sg13_lv_nmos w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u $ control's PCH_N stage
XSAEP SAE SAEI VDD VDD sg13_lv_pmos w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u $ control's SAE stage
XSAEN SAE SAEI 0 0 sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u $ control's SAE stage
XWPP WPULSE WPI VDD VDD sg13_lv_pmos w=6.00u l=0.13u as=2.040p ad=2.040p ps=12.68u pd=12.68u $ control's WPULSE stage
XWPN WPULSE WPI 0 0 sg13_lv_nmos w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u $ control's WPULSE stage
XDP D DI VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u $ data latch output
XDN D DI 0 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ data latch output
XRSELP RSEL_N0 RSELI VDD VDD sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u $ column decoder's RDEN PMOS
XRSELN RSEL_N0 RSELI 0 0 sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ the decoder's two 1.5 um NMOS in series
XWSELP WSEL0 WSELI VDD VDD sg13_lv_pmos w=6.00u l=0.13u as=2.040p ad=2.040p ps=12.68u pd=12.68u $ column decoder's WSEL buffer
XWSELN WSEL0 WSELI 0 0 sg13_lv_nmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u $ column decoder's WSEL buffer

* wordline inverters of the row drivers, rows 0 to 14 held low by their NMOS
XWLP15 WL15 WLI VDD VDD sg13_lv_pmos w=4.00u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u $ row driver's wordline inverter
XWLN15 WL15 WLI 0 0 sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u $ row driver's wordline inverter
XWLN0 WL0 VDD 0 0 sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u $ row driver's wordline inverter
XWLN1 WL1 VDD 0 0 sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XWLN2 WL2 VDD 0 0 sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XWLN3 WL3 VDD 0 0 sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XWLN4 WL4 VDD 0 0 sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XWLN5 WL5 VDD 0 0 sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XWLN6 WL6 VDD 0 0 sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XWLN7 WL7 VDD 0 0 sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XWLN8 WL8 VDD 0 0 sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XWLN9 WL9 VDD 0 0 sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XWLN10 WL10 VDD 0 0 sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XWLN11 WL11 VDD 0 0 sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XWLN12 WL12 VDD 0 0 sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XWLN13 WL13 VDD 0 0 sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XWLN14 WL14 VDD 0 0 sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u

* cell states, with Q at the level that the read must move it from
.ic v(x1.xc0.q)={others*vdd} v(x1.xc0.qb)={(1-others)*vdd} v(x1.xc1.q)={others*vdd} v(x1.xc1.qb)={(1-others)*vdd}
.ic v(x1.xc2.q)={others*vdd} v(x1.xc2.qb)={(1-others)*vdd} v(x1.xc3.q)={others*vdd} v(x1.xc3.qb)={(1-others)*vdd}
.ic v(x1.xc4.q)={others*vdd} v(x1.xc4.qb)={(1-others)*vdd} v(x1.xc5.q)={others*vdd} v(x1.xc5.qb)={(1-others)*vdd}
.ic v(x1.xc6.q)={others*vdd} v(x1.xc6.qb)={(1-others)*vdd} v(x1.xc7.q)={others*vdd} v(x1.xc7.qb)={(1-others)*vdd}
.ic v(x1.xc8.q)={others*vdd} v(x1.xc8.qb)={(1-others)*vdd} v(x1.xc9.q)={others*vdd} v(x1.xc9.qb)={(1-others)*vdd}
.ic v(x1.xc10.q)={others*vdd} v(x1.xc10.qb)={(1-others)*vdd} v(x1.xc11.q)={others*vdd} v(x1.xc11.qb)={(1-others)*vdd}
.ic v(x1.xc12.q)={others*vdd} v(x1.xc12.qb)={(1-others)*vdd} v(x1.xc13.q)={others*vdd} v(x1.xc13.qb)={(1-others)*vdd}
.ic v(x1.xc14.q)={others*vdd} v(x1.xc14.qb)={(1-others)*vdd} v(x1.xc15.q)={others*vdd} v(x1.xc15.qb)={(1-others)*vdd}
.ic v(xcol1.xc0.q)={others*vdd} v(xcol1.xc0.qb)={(1-others)*vdd} v(xcol1.xc1.q)={others*vdd} v(xcol1.xc1.qb)={(1-others)*vdd}
.ic v(xcol1.xc2.q)={others*vdd} v(xcol1.xc2.qb)={(1-others)*vdd} v(xcol1.xc3.q)={others*vdd} v(xcol1.xc3.qb)={(1-others)*vdd}
.ic v(xcol1.xc4.q)={others*vdd} v(xcol1.xc4.qb)={(1-others)*vdd} v(xcol1.xc5.q)={others*vdd} v(xcol1.xc5.qb)={(1-others)*vdd}
.ic v(xcol1.xc6.q)={others*vdd} v(xcol1.xc6.qb)={(1-others)*vdd} v(xcol1.xc7.q)={others*vdd} v(xcol1.xc7.qb)={(1-others)*vdd}
.ic v(xcol1.xc8.q)={others*vdd} v(xcol1.xc8.qb)={(1-others)*vdd} v(xcol1.xc9.q)={others*vdd} v(xcol1.xc9.qb)={(1-others)*vdd}
.ic v(xcol1.xc10.q)={others*vdd} v(xcol1.xc10.qb)={(1-others)*vdd} v(xcol1.xc11.q)={others*vdd} v(xcol1.xc11.qb)={(1-others)*vdd}
.ic v(xcol1.xc12.q)={others*vdd} v(xcol1.xc12.qb)={(1-others)*vdd} v(xcol1.xc13.q)={others*vdd} v(xcol1.xc13.qb)={(1-others)*vdd}
.ic v(xcol1.xc14.q)={others*vdd} v(xcol1.xc14.qb)={(1-others)*vdd} v(xcol1.xc15.q)={others*vdd} v(xcol1.xc15.qb)={(1-others)*vdd}
.ic v(xcol2.xc0.q)={others*vdd} v(xcol2.xc0.qb)={(1-others)*vdd} v(xcol2.xc1.q)={others*vdd} v(xcol2.xc1.qb)={(1-others)*vdd}
.ic v(xcol2.xc2.q)={others*vdd} v(xcol2.xc2.qb)={(1-others)*vdd} v(xcol2.xc3.q)={others*vdd} v(xcol2.xc3.qb)={(1-others)*vdd}
.ic v(xcol2.xc4.q)={others*vdd} v(xcol2.xc4.qb)={(1-others)*vdd} v(xcol2.xc5.q)={others*vdd} v(xcol2.xc5.qb)={(1-others)*vdd}
.ic v(xcol2.xc6.q)={others*vdd} v(xcol2.xc6.qb)={(1-others)*vdd} v(xcol2.xc7.q)={others*vdd} v(xcol2.xc7.qb)={(1-others)*vdd}
.ic v(xcol2.xc8.q)={others*vdd} v(xcol2.xc8.qb)={(1-others)*vdd} v(xcol2.xc9.q)={others*vdd} v(xcol2.xc9.qb)={(1-others)*vdd}
.ic v(xcol2.xc10.q)={others*vdd} v(xcol2.xc10.qb)={(1-others)*vdd} v(xcol2.xc11.q)={others*vdd} v(xcol2.xc11.qb)={(1-others)*vdd}
.ic v(xcol2.xc12.q)={others*vdd} v(xcol2.xc12.qb)={(1-others)*vdd} v(xcol2.xc13.q)={others*vdd} v(xcol2.xc13.qb)={(1-others)*vdd}
.ic v(xcol2.xc14.q)={others*vdd} v(xcol2.xc14.qb)={(1-others)*vdd} v(xcol2.xc15.q)={others*vdd} v(xcol2.xc15.qb)={(1-others)*vdd}
.ic v(xcol3.xc0.q)={others*vdd} v(xcol3.xc0.qb)={(1-others)*vdd} v(xcol3.xc1.q)={others*vdd} v(xcol3.xc1.qb)={(1-others)*vdd}
.ic v(xcol3.xc2.q)={others*vdd} v(xcol3.xc2.qb)={(1-others)*vdd} v(xcol3.xc3.q)={others*vdd} v(xcol3.xc3.qb)={(1-others)*vdd}
.ic v(xcol3.xc4.q)={others*vdd} v(xcol3.xc4.qb)={(1-others)*vdd} v(xcol3.xc5.q)={others*vdd} v(xcol3.xc5.qb)={(1-others)*vdd}
.ic v(xcol3.xc6.q)={others*vdd} v(xcol3.xc6.qb)={(1-others)*vdd} v(xcol3.xc7.q)={others*vdd} v(xcol3.xc7.qb)={(1-others)*vdd}
.ic v(xcol3.xc8.q)={others*vdd} v(xcol3.xc8.qb)={(1-others)*vdd} v(xcol3.xc9.q)={others*vdd} v(xcol3.xc9.qb)={(1-others)*vdd}
.ic v(xcol3.xc10.q)={others*vdd} v(xcol3.xc10.qb)={(1-others)*vdd} v(xcol3.xc11.q)={others*vdd} v(xcol3.xc11.qb)={(1-others)*vdd}
.ic v(xcol3.xc12.q)={others*vdd} v(xcol3.xc12.qb)={(1-others)*vdd} v(xcol3.xc13.q)={others*vdd} v(xcol3.xc13.qb)={(1-others)*vdd}
.ic v(xcol3.xc14.q)={others*vdd} v(xcol3.xc14.qb)={(1-others)*vdd} v(xcol3.xc15.q)={others*vdd} v(xcol3.xc15.qb)={(1-others)*vdd}
.ic v(q)={others*vdd} v(xol.qk)={(1-others)*vdd}

.options method=gear reltol=1e-4
.tran 10p 7n 0 50p

.control
set num_threads=1
save v(vdd) v(sae) v(sbl) v(sblb) v(out) v(outb) v(q) v(wl15) v(x1.xc0.q) v(x1.xc15.q)

* Results live in the constant plot, made before the first run, so that they outlive each
* destroyed run. Each polarity has its own measure names: a measure that finds nothing keeps
* its old value, and a name shared by both runs would carry the first run's value on.
let split_read1 = -1
let split_read0 = -1
let errors_read1 = -1
let errors_read0 = -1

* others at 0: write 1 and read 1
alterparam others=0
reset
run
let half1 = v(vdd)[0] / 2
let row0_start1 = -1
let row15_start1 = -1
let q_start1 = -1
let row15_written1 = -1
let sae1 = -1
let sbl1 = -1
let sblb1 = -1
let out1 = -1
let outb1 = -1
let q1 = -1
meas tran row0_start1 find v(x1.xc0.q) at=0.5n
meas tran row15_start1 find v(x1.xc15.q) at=0.5n
meas tran q_start1 find v(q) at=0.5n
meas tran row15_written1 find v(x1.xc15.q) at=3.5n
meas tran sae1 when v(sae)=$&half1 rise=1 from=4n to=6n
if sae1 gt 0
  let sample1 = sae1 + 0.5n
  meas tran sbl1 find v(sbl) at=$&sae1
  meas tran sblb1 find v(sblb) at=$&sae1
  meas tran out1 find v(out) at=$&sample1
  meas tran outb1 find v(outb) at=$&sample1
end
meas tran q1 find v(q) at=6.9n

* a run that did not start from its set state proves nothing, so it prints nothing
let start1 = (row0_start1 gt -1) and (row0_start1 lt half1) and (row15_start1 gt -1) and (row15_start1 lt half1)
if start1 and (q_start1 gt -1) and (q_start1 lt half1)
  if (sbl1 gt -1) and (sblb1 gt -1) and (out1 gt -1) and (outb1 gt -1) and (q1 gt -1)
    let split_read1 = (sbl1 - sblb1) * 1000
    let errors_read1 = ((out1 - outb1) lt half1) or (q1 lt half1)
  end
end
echo "row15_written1_v = $&row15_written1"
destroy

* others at 1: write 0 and read 0
alterparam others=1
reset
run
let half0 = v(vdd)[0] / 2
let row0_start0 = -1
let row15_start0 = -1
let q_start0 = -1
let row15_written0 = -1
let sae0 = -1
let sbl0 = -1
let sblb0 = -1
let out0 = -1
let outb0 = -1
let q0 = -1
meas tran row0_start0 find v(x1.xc0.q) at=0.5n
meas tran row15_start0 find v(x1.xc15.q) at=0.5n
meas tran q_start0 find v(q) at=0.5n
meas tran row15_written0 find v(x1.xc15.q) at=3.5n
meas tran sae0 when v(sae)=$&half0 rise=1 from=4n to=6n
if sae0 gt 0
  let sample0 = sae0 + 0.5n
  meas tran sbl0 find v(sbl) at=$&sae0
  meas tran sblb0 find v(sblb) at=$&sae0
  meas tran out0 find v(out) at=$&sample0
  meas tran outb0 find v(outb) at=$&sample0
end
meas tran q0 find v(q) at=6.9n

let start0 = (row0_start0 gt half0) and (row15_start0 gt half0) and (q_start0 gt half0)
if start0
  if (sbl0 gt -1) and (sblb0 gt -1) and (out0 gt -1) and (outb0 gt -1) and (q0 gt -1)
    let split_read0 = (sblb0 - sbl0) * 1000
    let errors_read0 = ((outb0 - out0) lt half0) or (q0 gt half0)
  end
end
echo "row15_written0_v = $&row15_written0"
destroy

* figures, printed only when both reads were measured
if (errors_read1 gt -1) and (errors_read0 gt -1)
  let split_mv = split_read1
  if split_read0 lt split_mv
    let split_mv = split_read0
  end
  let read_errors = errors_read1 + errors_read0
  echo "split_read1_mv = $&split_read1"
  echo "split_read0_mv = $&split_read0"
  echo "split_mv = $&split_mv"
  echo "read_errors = $&read_errors"
end
rusage all
.endc
.end
