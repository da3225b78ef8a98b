passram power: sixteen cycles alternating write and read at 125 MHz
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimulus/alternating.sp
.include $ROOT/benches/stimulus/macro_state.sp

* supplies
VVDD VDD 0 {vdd}
VVDDA VDDA 0 {vdd}

* idle: the access flop clear and the WE latch set, so that the operating point leaves neither halfway
.ic v(xmac.xctl.acc)=0 v(xmac.xctl.we_s)={vdd}

* Reltol 1e-3: at 2e-3 the VDDA charge moved by 1.1% at ss (doc/solver_settings.rst). KLU leaves
* the figures as they were, and with it the operating point takes gmin stepping, because source
* stepping with KLU failed on the macro (doc/failures/macro_klu_operating_point.rst). The
* operating point skips the direct Newton attempt, which fails on the whole macro.
.options method=gear reltol=1e-3 klu rshunt=1e9 itl1=500 itl4=100 noopiter
.tran 20p {tstop} 0 0.5n

.control
set num_threads=1
save v(clk) v(vdd) v(q0) i(vvdd) i(vvdda)
run
let half = v(vdd)[0] / 2

* average over the sixteen cycles, first edge to the edge after the last
let first_edge = -1
let last_edge = -1
meas tran first_edge when v(clk)=$&half rise=1
meas tran last_edge when v(clk)=$&half rise=16
if (first_edge gt 0) and (last_edge gt first_edge)
  let span = (last_edge - first_edge) * 16 / 15
  let window_end = first_edge + span
  meas tran charge_vdd integ i(vvdd) from=$&first_edge to=$&window_end
  meas tran charge_vdda integ i(vvdda) from=$&first_edge to=$&window_end
  let idd_ma = -(charge_vdd + charge_vdda) / span * 1000
  let energy_pj = -(charge_vdd + charge_vdda) * v(vdd)[0] / 16 * 1e12
  echo "idd_ma = $&idd_ma"
  echo "energy_per_cycle_pj = $&energy_pj"
end
rusage all
.endc
.end
