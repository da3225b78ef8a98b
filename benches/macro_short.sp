passram macro: eight writes and eight reads at 125 MHz, with the solver setting of the macro parts
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimulus/short_falling.sp
.include $ROOT/benches/stimulus/macro_state.sp

* supplies
VVDD VDD 0 {vdd}
VVDDA VDDA 0 {vdd}

* idle: the access flop clear and the WE latch set, so that the operating point leaves neither halfway
.ic v(xmac.xctl.acc)=0 v(xmac.xctl.we_s)={vdd}

* the setting of the macro parts (benches/macro.sp, doc/solver_settings.rst)
.options method=gear reltol=2e-3 rshunt=1e9 gminsteps=0 itl1=500 itl4=100 noopiter
.tran 20p {tstop} 0 0.1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q0) v(q1) v(q2) v(q3) v(clk) v(vdd)
run
rusage all
let half = v(vdd)[0] / 2
let clock_period = -1
meas tran clock_period trig v(clk) val=$&half rise=2 targ v(clk) val=$&half rise=3
if clock_period gt 0
  let clock_mhz = 1e-6 / clock_period
  echo "clock_mhz = $&clock_mhz"
end
wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(clk)
.endc
.end
