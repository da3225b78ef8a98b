drv ramp stopped on a time step
===============================

Symptom. 64 blocks of the drv bench at fs and 125 C with ``.options klu
method=gear`` (run build/lead/drv/temp_125, commit 2cdf662, schematic bit cell
with the kit's mismatch) gave no figures for samples 14 and 48: in the stored-0
ramp ngspice stopped with "Timestep too small; time = 1.7228, timestep =
6.25e-14: trouble with node wloff", at a VDDA of 178 mV where cells switch.
With the sparse solver instead (commit a6dc9fa) samples 14 and 48 ran
through, and so did the 38 blocks of CI's drv rows (run build/lead/drv_ci),
but in ``make drv`` (commit 1f98030) sample 51 at fs and 27 C stopped the
same way at 1.907 s, naming node pa. The corner survey's eight blocks a
corner had shown neither.

What was tried (runs under build/lead/ts/ and build/lead/drv_ci2):

1. Without KLU: samples 14 and 48 at 125 C ran through (64 and 69 CPU s), and
   on samples 1 and 2 at fs and sample 1 at tt the block's worst cell stayed
   within 2.2 mV and its mean within 0.4 mV of the KLU runs. Sample 51 at
   27 C then stopped.
2. On the stopped blocks alone: itl4 of 100 and gmin of 1e-15 stopped at the
   same point with KLU; trapezoidal integration, reltol 1e-4, and KLU instead
   of the sparse solver each ran sample 51 through. A block that stops is
   close to the edge, and any small change of the solver's path moves it.
3. The row driver's inputs PA, PB and WLOFF on sources instead of 1 kohm to
   ground: samples 14 and 48 (with KLU) and 51 (sparse) ran through, but of
   CI's 38 blocks sample 18 at fs then stopped at 1.714 s, naming the row
   driver's inner node sel_n.

Cause. Not found. Each stop comes at a VDDA where cells switch, after the
solver has cut its step from 50 ms to 6e-14 s, and names a quiet node of the
periphery that holds the block (the row driver's inputs or its inner node),
not a cell.

Fix. The bench keeps gear with the sparse solver and the row driver's
inputs on 1 kohm, the setting with which every block of CI's rows runs
through (ngspice repeats a run exactly), and runs a state's ramp again from
its start at reltol 1e-4 when it ends before the ramp's end time. A stopped
tran leaves its rows up to the stop, so the control block compares the
last time point with the ramp's end. The rerun's ``option reltol=1e-4`` is
set after ``reset``: set before it, the rerun repeated the same stop at the
same time point, because reset drops options set by the control block. The
bench leaves drv_stateN.rerun beside a rerun state, and passram/drv.py
prints their count as states_rerun (rows drv_states_rerun and
drv_states_rerun_other_corners).

Check (run build/lead/ts2/s51_retry, sample 51 at fs and 27 C, by hand from
the make drv deck with the new control block): state 0 stopped at 1.907 s
as before and its rerun ran through; its switching levels equal, cell for
cell, those of a whole run at reltol 1e-4 (run build/lead/ts/s51_rel4), so
the rerun keeps the block's mismatch draws and the option takes effect.
In that block, state 1 at 1e-3 and at 1e-4 differ by at most 5.2 mV a cell
(one step); the block's worst DRV is 213.54 mV in both, the mean differs by
0.01 mV and the sigma by 0.17 mV. The deck, with both states, the stopped
ramp and its rerun, took 125 CPU s (user and system).
