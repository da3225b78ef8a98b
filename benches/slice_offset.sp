passram drawn slice: sense amplifier offset at nominal, split fed through the read mux of another column
.include $ROOT/netlist/colmux.sp
.include $ROOT/netlist/output_latch.sp

* applied split in mV, positive with SBL above SBLB
.param dv=0
* planted input offset in mV, a DC source in series with SBL; 0 in the row's run
.param plant=0
.param tpch=0.3n tsplit=0.4n tsae=1.2n tedge=50p tstop=2.2n

* supplies
VVDD VDD 0 {vdd}

* the slice, column 0 of the bit, deselected for reads and writes, all wordlines low
X1 BL0 BLB0 SBL SBLB WBL WBLB OUT OUTB 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ PCH_N VDD 0 SAE 0 0 VDD VDD 0 slice

* Source impedance: SBL/SBLB are the sense lines of the bit, shared with the read muxes of the
* other three columns, so the split arrives as in a read of column 1, through that column's
* 0.6 um read mux PMOS (a few kohm), which opens as SAE rises. Column 1's bitlines are ideal
* sources, since their 16 cells and wire hold several times the charge of SBL/SBLB over the
* 50 ps that the mux takes to open. Columns 2 and 3 and the wire estimate of levels.py load SBL/SBLB.
VBL1 BL1 0 pwl(0 {vdd} {tsplit} {vdd} {tsplit+tedge} {vdd-max(-dv,0)*1m})
VBLB1 BLB1 0 pwl(0 {vdd} {tsplit} {vdd} {tsplit+tedge} {vdd-max(dv,0)*1m})
XMUX1 BL1 BLB1 SBL1 SBLB WBL WBLB RSEL1_N 0 VDD 0 colmux
VPLANT SBL SBL1 dc {plant*1m}
XMUX2 VDD VDD SBL SBLB WBL WBLB VDD 0 VDD 0 colmux
XMUX3 VDD VDD SBL SBLB WBL WBLB VDD 0 VDD 0 colmux
CSBL SBL 0 1.59f
CSBLB SBLB 0 1.59f

* output latch and its loads
XOL OUT OUTB Q DONE VDD 0 output_latch
CQ Q 0 20f
CDONE DONE 0 5f

* controls through 1 kohm with 50 ps edges, the mux of column 1 opening with SAE
VPCH PCH_S 0 pwl(0 0 {tpch} 0 {tpch+tedge} {vdd})
RPCH PCH_S PCH_N 1k
VRSEL RSEL_S 0 pwl(0 {vdd} {tpch} {vdd} {tpch+tedge} 0 {tsae} 0 {tsae+tedge} {vdd})
RRSEL RSEL_S RSEL1_N 1k
VSAE SAE_S 0 pwl(0 0 {tsae} 0 {tsae+tedge} {vdd})
RSAE SAE_S SAE 1k

* cell states and output latch
.ic v(x1.xc0.q)=0 v(x1.xc0.qb)={vdd} v(x1.xc1.q)=0 v(x1.xc1.qb)={vdd} v(x1.xc2.q)=0 v(x1.xc2.qb)={vdd}
.ic v(x1.xc3.q)=0 v(x1.xc3.qb)={vdd} v(x1.xc4.q)=0 v(x1.xc4.qb)={vdd} v(x1.xc5.q)=0 v(x1.xc5.qb)={vdd}
.ic v(x1.xc6.q)=0 v(x1.xc6.qb)={vdd} v(x1.xc7.q)=0 v(x1.xc7.qb)={vdd} v(x1.xc8.q)=0 v(x1.xc8.qb)={vdd}
.ic v(x1.xc9.q)=0 v(x1.xc9.qb)={vdd} v(x1.xc10.q)=0 v(x1.xc10.qb)={vdd} v(x1.xc11.q)=0 v(x1.xc11.qb)={vdd}
.ic v(x1.xc12.q)=0 v(x1.xc12.qb)={vdd} v(x1.xc13.q)=0 v(x1.xc13.qb)={vdd} v(x1.xc14.q)=0 v(x1.xc14.qb)={vdd}
.ic v(x1.xc15.q)=0 v(x1.xc15.qb)={vdd}
.ic v(q)=0 v(xol.qk)={vdd}

.options method=gear reltol=1e-4

.include $ROOT/benches/offset_search.sp
.end
