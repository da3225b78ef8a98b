Bit cell read margin lost to mismatch at fs
============================================

Symptom. The first bit cell (PD 0.30 um, PG and PU 0.15 um, cell ratio 2)
met every nominal target, with 0.355 V of SVNM at fs, but 30 mismatch samples
at fs gave a mean of 0.368 V and a sigma of 64.5 mV, so mean minus 4 sigma
was 0.110 V against the 0.120 V limit. An all-minimum cell was far worse, at
0.015 V. Run: benches/ncurve.sp at fs with 30 samples, from the schematic.

Cause. SVNM is set mostly by B, the metastable point. In the all-minimum
cell, B ranged from 0.41 V to 0.67 V across the samples at fs while A stayed
within about 70 mV. The threshold sigma of a minimum NMOS is about 28 mV, and
a wider pull-down narrows the spread of B.

Fix. The pull-downs were widened to 0.45 um (cell ratio 3). The SVNM sigma at
fs fell to 51.4 mV and mean minus 4 sigma rose to 0.186 V. See
doc/bitcell_sizing.rst.
