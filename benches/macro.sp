passram macro part: a pattern written over its inverse in half of the words at 125 MHz, then read back
* passram/macro.py writes one deck a part from this one, with the run's header, netlist, root, part and start state.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/column.sp
.include $ROOT/netlist/bit.sp
.include $ROOT/netlist/array.sp
.include $ROOT/netlist/macro.sp
.include $ROOT/benches/stimulus/macro_$PART.sp
.include $ROOT/benches/stimulus/$STATE.sp

XMAC CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VDDA 0 passram

* output pin loads
CQ0 Q0 0 20f
CQ1 Q1 0 20f
CQ2 Q2 0 20f
CQ3 Q3 0 20f

* supplies
VVDD VDD 0 {vdd}
VVDDA VDDA 0 {vdd}

* idle: the access flop clear and the WE latch set, so that the operating point leaves neither halfway
.ic v(xmac.xctl.acc)=0 v(xmac.xctl.we_s)={vdd}

* Gear at reltol 2e-3 reads every bit right at every corner and keeps each clock-to-Q within 2%
* of reltol 1e-3 (doc/solver_settings.rst); at 5e-3 bits read wrong. The operating point skips
* the direct Newton attempt, which always fails on this macro, and goes to source stepping.
* The step stays at 0.1 ns or below: grown to 0.25 ns across the write extension's slow edges,
* it let the access flop flip inside one step and the run stop on a time step
* (doc/failures/macro_part_time_step.rst). A part that still stops is run again at the settings
* of passram/macro.py.
.options method=gear reltol=2e-3 rshunt=1e9 gminsteps=0 itl1=500 itl4=100 noopiter
.tran 20p {tstop} 0 0.1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q0) v(q1) v(q2) v(q3) v(clk_drv) v(vdd)
run
rusage all
let half = v(vdd)[0] / 2
let clock_period = -1
* The period is taken at the clock's ideal source, where each crossing lies on a straight ramp
* between two breakpoints. At the pin, interpolation between time points moved it by 0.06 ps at
* reltol 2e-3, which read as 124.999 MHz.
meas tran clock_period trig v(clk_drv) val=$&half rise=2 targ v(clk_drv) val=$&half rise=3
if clock_period gt 0
  let clock_mhz = 1e-6 / clock_period
  echo "clock_mhz = $&clock_mhz"
end
wrdata q.txt v(q0) v(q1) v(q2) v(q3)
.endc
.end
