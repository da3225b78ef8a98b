drv bench over its CPU budget
=============================

Symptom. The simulation budget gives the drv bench 15 CPU minutes a CI for at
least 30 blocks at the worst corner, about 25 CPU s a block with both stored
states. The bench as built takes 62.5 CPU s for one block at tt on a lightly
loaded machine (4,100 iterations, run build/helpers/drv/var/raw_fine5), and 89
to 141 CPU s a block on average under three runs at once (runs
build/helpers/drv/survey_tt to survey_fs, schematic bit cell with the kit's
mismatch, commit 891830b with the working tree). With 30 blocks at fs and two at
each other corner that is about 70 CPU minutes a CI.

Cause. The budget came from one stored state of one block swept by ``.dc``
(24 s, ../shared/notes.md), and a ``.dc`` sweep gives wrong cells
(doc/failures/drv_dc_sweep.rst). The transient ramp that replaced it cuts its
step at each of the block's 512 switching events, and every iteration
evaluates all 1,536 MOS of the block, so a block takes 3,900 to 9,400
iterations whatever the span.

Attempts, each on the same samples (runs under build/helpers/drv/var/):

1. ``.dc`` sweep in 5 mV steps: about 60 CPU s a block, and cells moved by up to
   140 mV with the convergence options (runs a_* to o_*).
2. Transient ramp with 10 mV steps: 46 to 68 CPU s a block, but the block's
   worst cell moved up by up to 8 mV against 2.5 mV steps at tt and fs (runs
   b_035_10m, x_350m_10m, cheap_fs_10m).
3. Solver settings on the transient ramp. On a 350 ms ramp in 10 mV steps gear
   took 46.2 CPU s (run x_350m_10m), trapezoidal integration 48.3, maxord 1
   93.8 and vntol 1e-5 48.8 (runs z_trap, z2_gear1, C_vntol). In 5 mV steps
   itl4 of 50 took 78.0 CPU s and reltol 3e-3 114.0 (runs v_350m_itl4_50,
   w_350m_reltol3). The ramp stopped at 50 mV instead of 0 took 43.8 CPU s
   (run B_stop50). Stopped at 200 mV, above every switch at tt, it took 11.1
   CPU s (run y_quiet), so the switching events cost most of a block's time.

Status. The bench keeps the 5 mV ramp, and its cost stands in signoff/pending
as ci_drv_bench_cost with the figure of the last CI run (doc/ci_cost.rst).
