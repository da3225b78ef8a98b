passram drv_restore: a 256-cell block in standby taken down to one VDDA level, held, restored and probed, once in each stored state
.include $ROOT/benches/drv/block.sp

* VDDA falls quickly to 20 mV above the level and then at the drv bench's 0.1 mV/ms, is held for
* 0.5 s so that a cell near its switching point has time to flip, and is restored to {vdd}
VVDD VDD 0 {vdd}
VVDDA VDDA 0 PWL(0 {vdd} 10m {vdd} 20m {level+20m} 220m {level} 720m {level} 730m {vdd} 750m {vdd})
.param level=0.15
.param held=1
.param held_q={held*vdd}
.param held_qb={(1-held)*vdd}
.csparam level_held={level}
.save v(vdda)
* the sparse solver, as in benches/drv.sp
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 10m 750m 0 10m
wrdata restore_state1.data all
rusage all

alterparam held=0
reset
tran 10m 750m 0 10m
wrdata restore_state0.data all
rusage all
let level_mv = level_held * 1000
echo "level_mv = $&level_mv"
.endc
.end
