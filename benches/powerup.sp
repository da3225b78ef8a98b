passram powerup: supplies ramp from 0 V with the access flop set, then the access sequence
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimulus/access.sp

* supplies ramp in 2 ns
VVDD VDD 0 PWL(0 0 2n {vdd})
VVDDA VDDA 0 PWL(0 0 2n {vdd})

* The access flop is pushed to power up set, the hardest start: ACCESS fires a wordline
* and the replica with the bitlines still discharged. The source is zero after the ramp.
IACC 0 xmac.xctl.acc PWL(0 0 0.2n 30u 2n 30u 2.2n 0)

* Gear, because trapezoidal integration stopped on CLK_N just after the ramp at sf
* (doc/failures/powerup_trap_sf.rst). The access figures need reltol 1e-4: at 2e-3 the access
* time moved by 2.9% and the split by 17 mV, and KLU moved them slightly for no saving
* (doc/solver_settings.rst). The step is bounded at 0.1 ns because gear with 0.5 ns stopped on
* CLK_N at sf once the replica's RBLB had a net of its own (doc/failures/powerup_gear_sf.rst).
.options method=gear reltol=1e-4 rshunt=1e9 itl1=500 itl4=100
.tran 20p {tstop} 0 0.1n uic
.include $ROOT/benches/stimulus/probes.sp
.include $ROOT/benches/access_measure.sp

* the flop powered up set and was clear before the first edge
.control
let powerup_access_peak_v = -1
let powerup_access_v = -1
meas tran powerup_access_peak_v max v(xmac.xctl.acc) from=0 to=4n
meas tran powerup_access_v find v(xmac.xctl.acc) at=4.5n
echo "powerup_access_peak_v = $&powerup_access_peak_v"
if (vdd_level gt 0) and (powerup_access_peak_v gt half)
  echo "powerup_access_v = $&powerup_access_v"
end
.endc
.end
