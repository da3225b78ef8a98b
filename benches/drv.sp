passram drv: VDDA ramped down slowly on a 256-cell block in standby, once in each stored state
.include $ROOT/benches/drv/block.sp

* The ramp is a transient and not a .dc sweep. With 256 cells switching, .dc falls back to gmin
* stepping at the switching levels, and that knocks cells that still hold off their state, while a
* transient only cuts its step. A long step still lets a cell close to its switching point jump
* early: against 2.5 mV steps, 5 mV steps moved the block's worst DRV by up to 2 mV and 10 mV steps
* by up to 8 mV. The rows are written as the solver took them, without linearize, whose
* interpolation moves a switch by up to one step.
VVDD VDD 0 {vdd}
VVDDA VDDA 0 PWL(0 {ramp_start} {ramp_time} 0)
.param ramp_start=0.35
.param ramp_time=3.5
.param level_step=5m
.param held=1
.param held_q={held*ramp_start}
.param held_qb={(1-held)*ramp_start}
.csparam tran_step={ramp_time*level_step/ramp_start}
.csparam ramp_time={ramp_time}
.save v(vdda)
* the default sparse solver, with which every block of the rows runs through
* (doc/failures/drv_ramp_timestep.rst)
.options method=gear

* Both states in one run: the run keeps its mismatch draws across alterparam and reset, and only
* the nodesets of held_q and held_qb change.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran $&tran_step $&ramp_time 0 $&tran_step
wrdata drv_state1.data all
rusage all

alterparam held=0
reset
tran $&tran_step $&ramp_time 0 $&tran_step
wrdata drv_state0.data all
rusage all
.endc
.end
