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

4. The ramp run again from its start at reltol 1e-4 inside the deck, when
   ``tran`` ended before the ramp's end (commit 4cc2bdd). On sample 51 the
   rerun ran through and gave, cell for cell, the switching levels of a
   whole run at 1e-4 (runs build/lead/ts2/s51_retry and
   build/lead/ts/s51_rel4). In ``make drv`` signoff still gave that block no
   figures, since any ngspice error in a run's log voids the run, so the
   rerun was taken out again (commit 41199d9).
5. vntol 1e-5 instead of 1 uV: sample 51 ran through, and so did CI's 38
   blocks (run build/lead/drv_ci_vntol), with the same number of Newton
   iterations in all (253,309 against 257,123). Against the default, the
   block maxima moved by -6.6 to +2.2 mV, and on fs sample 21, the block
   that moved most, a reference at reltol 1e-4 in 2.5 mV steps (run
   build/lead/ref21) gave 206.6 mV, the default 210.7 and vntol 1e-5
   204.2. Not kept: nothing showed that it touched the cause, and it was
   not run on make drv's blocks.
6. reltol 1e-4 for the whole ramp: sample 51 ran through, but of CI's 38
   blocks fs sample 27 stopped at 1.702 s naming pa
   (run build/lead/drv_ci_rel4).
7. Trapezoidal integration with the sparse solver (commit 41199d9): CI's 38
   blocks ran through (run build/lead/drv_ci_trap), with block maxima within
   -1.2 to +2.2 mV of the default, the mean and sigma of the maxima within
   0.25 and 0.10 mV, and every corner's cell mean and sigma within 0.45 mV;
   the 38 blocks took 41.1 CPU minutes against 41.7 with gear, eight at once
   on this machine. In ``make drv`` sample 47 at -40 C then stopped in both
   states, naming wloff (make drv of commit 41199d9).
8. ``.options delmin=1e-18`` on the three stopped blocks (sample 51 at 27 C
   on gear, sample 27 on gear at reltol 1e-4, sample 47 at -40 C on trap):
   each stopped at the same time point with the same last step (runs
   build/lead/dm).

Where it stops. On the block that stopped at reltol 1e-4 (fs sample 27,
state 1), the last accepted point has cell 22 halfway through its flip, its
two nodes 1.2 mV apart at a VDDA of 179.8 mV, and the step was cut from
25 ms to the minimum there. With ideal sources for the wordline and the
bitlines in place of the row driver and the precharge, with an ideal
wordline alone, or with ideal bitlines alone, each of the three stopped
blocks ran through (runs build/lead/diag/E1_ideal and build/lead/split);
with 20 fF on the row driver's and the precharge's inputs sample 27 stopped
later, naming wloff, and itl4 of 50 and abstol of 1e-10 stopped it at the
same point (runs build/lead/diag). Since a block stops with a chance of
about one in a hundred whatever the setting, a change that lets one
stopped block run through says little about the cause, and none of these
changes was run on enough blocks to say more.

Cause. Not found. Each stop comes at a VDDA where cells switch, after the
solver has cut its step from tens of milliseconds to 6.25e-14 s, and names a
quiet node of the periphery that holds the block (the row driver's inputs
or its inner node), not a cell. Over the runs above, counting each
distinct block once, gear on the sparse solver stopped in one block of
about 180, gear with KLU in two of 64, gear at reltol 1e-4 in one of 38 and
trap in one of about 110.

Fix. The bench stays on gear with the sparse solver (commit 9b7df19), the
setting of every CI run so far, with which CI's 38 blocks run through
(ngspice repeats a run exactly, and a block's mismatch is fixed by its
seed). A stop in CI would fail the drv rows, as signoff voids the run.
``make drv``, which needs every one of its 232 blocks, runs a block whose
ramp stopped on a time step again with benches/drv_rerun.py: it takes the
deck that signoff wrote for that run (the same models, seed and
temperature), sets method=trap in place of method=gear, runs it, and
writes the figures with passram/drv.py into the folder with a rerun.txt
beside them. The fit names every such block, and the script fails where a
folder failed in any other way or where the trapezoidal run stops too.
Trap's figures on CI's 38 blocks agreed with gear's as given in attempt 7.
