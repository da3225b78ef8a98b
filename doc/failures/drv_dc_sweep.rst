DRV from a DC sweep of the whole block
======================================

Symptom. The first drv bench swept VDDA with ``.dc`` from 0.35 V to 0 in 5 mV
steps on the 256-cell block, one stored state after the other. The same sample
with the same levels gave different cells' DRV as soon as a convergence option
changed: ``itl2``, ``vntol`` or ``noopiter`` alone moved up to 254 of the 256
cells, some of them by 20 to 140 mV (runs build/helpers/drv/exp1 and
build/helpers/drv/var/a_* to o_*, schematic bit cell with the kit's mismatch,
commit 891830b with the working tree). It was no cheaper either, at about 60
CPU s a block.

Cause. Where cells switch, Newton fails at the next sweep point and ngspice's
DC sweep falls back to gmin stepping, three to six times a run. Gmin stepping
starts the point again from a heavily loaded circuit and lets cells that still
hold their state settle into the other one, so each fallback knocks a few
cells over and the answer depends on where the fallbacks fall.

Fix. The bench ramps VDDA down in a transient (gear) at 0.1 mV per
ms (0.35 V to 0 in 3.5 s) with a 5 mV maximum step. A transient never leaves a
cell's state, it only cuts its step where a cell switches. The ramp must be
this slow because a cell near its switching point flips slowly: ramps of
350 us, 3.5 ms, 35 ms and 350 ms gave a block's worst cell at 107.5, 135.5,
142.5 and 142.5 mV and the cells' mean at 30, 80, 93 and 95 mV at tt (runs
build/helpers/drv/var/p_*, q_*, s_* and t_*). Against a 2.5 mV step the 5 mV
step kept the block's worst within 2.1 mV and its mean within 1.1 mV at tt
and fs, although single cells moved by more. These runs used KLU, which the
bench then dropped (doc/failures/drv_ramp_timestep.rst).
