passram powerup: supplies ramp from 0 V with every node discharged, then the access sequence
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimulus/access.sp

* supplies ramp in 2 ns
VVDD VDD 0 PWL(0 0 2n {vdd})
VVDDA VDDA 0 PWL(0 0 2n {vdd})

.options method=gear reltol=1e-4 rshunt=1e9 itl1=500 itl4=100
.tran 20p {tstop} 0 0.5n uic
.include $ROOT/benches/access_measure.sp
.end
