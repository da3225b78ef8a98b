drv ramp stopped with KLU
=========================

Symptom. 64 blocks of the drv bench at fs and 125 C with ``.options klu
method=gear`` (run build/lead/drv/temp_125, commit 2cdf662, schematic bit cell
with the kit's mismatch) gave no figures for samples 14 and 48: in the stored-0
ramp ngspice stopped with "Timestep too small; time = 1.7228, timestep =
6.25e-14: trouble with node wloff", at a VDDA of 178 mV where cells switch.
The corner survey's eight blocks a corner had not shown it, and CI's 30
samples at fs include sample 14.

Cause. The sparse-matrix solver. The deck of sample 14 run again with only
the options changed (runs under build/lead/ts/): itl4 of 100 and gmin of
1e-15 stopped at the same point, while trapezoidal integration with KLU and
gear without KLU ran through. The kit's own ngspice start-up file warns that
KLU does not yet work for every simulation.

Fix. benches/drv.sp and benches/drv_restore.sp use gear with ngspice's
default sparse solver. Samples 14 and 48 then ran through in 64 and 69 CPU s.
On samples 1 and 2 at fs and sample 1 at tt the block's worst cell stayed
within 2.2 mV and its mean within 0.4 mV of the KLU runs, while single cells
moved by up to 35 mV, as they do between step sizes
(doc/failures/drv_dc_sweep.rst). Every figure in doc/retention.rst comes from
the sparse solver.
