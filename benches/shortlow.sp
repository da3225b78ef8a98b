passram shortlow: the access sequence with a clock low time of 1 ns
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimulus/access_short_low.sp
.include $ROOT/benches/stimulus/macro_state.sp

* supplies
VVDD VDD 0 {vdd}
VVDDA VDDA 0 {vdd}

* idle, the probed cell and Q at 0, so that every write and read moves them
.include $ROOT/benches/stimulus/access_state.sp

.options method=trap reltol=1e-4 rshunt=1e9 itl1=500 itl4=100
.tran 20p {tstop} 0 0.5n
.include $ROOT/benches/stimulus/probes.sp
.include $ROOT/benches/access_measure.sp
.end
