passram access: write 1, read 1, write 0, read 0, write 1, read 1 on bit 0 of row 15, column 0, then the same word with a 0.5 ns clock high time
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimulus/access_shortclock.sp
.include $ROOT/benches/stimulus/macro_state.sp

* supplies
VVDD VDD 0 {vdd}
VVDDA VDDA 0 {vdd}

* idle, the probed cell and Q at 0, so that every write and read moves them
.include $ROOT/benches/stimulus/access_state.sp

* KLU changes no figure of this bench; reltol 1e-3 moves its access time by 2.5 to 5%
* (doc/solver_settings_access.rst). The operating point skips the direct Newton attempt, which
* fails on the whole macro, and goes to gmin stepping; source stepping with KLU fell back to a
* transient operating point at tt and sf.
.options method=trap reltol=1e-4 rshunt=1e9 itl1=500 itl4=100 klu noopiter
.tran 20p {tstop} 0 0.5n
.include $ROOT/benches/stimulus/probes.sp
.include $ROOT/benches/access_measure.sp
.include $ROOT/benches/access_short_measure.sp
.end
