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

Status. The bench keeps gear with the sparse solver and the row driver's
inputs on 1 kohm, the setting with which every block of CI's rows runs
through (ngspice repeats a run exactly). ``make drv`` stopped at 27 C
sample 51, and drv_make_fit in signoff/pending holds the fit until the
ramp runs every block.
