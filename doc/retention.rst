Data retention
==============

The array runs from its own supply, VDDA, so that it can be lowered while the
macro is idle and the periphery stays at VDD. The lowest VDDA at which a cell
keeps its data is its data-retention voltage (DRV). We measure DRV on blocks
of cells with the kit's mismatch, take the worst cell of a large instance
from the block maxima rather than from a Gaussian fit of every cell, and
extrapolate it to instances from 256 bit to 1 Mbit. The method follows
Sections 2 and 3 of "Statistical Analysis of Temperature Dependence of Worst
Case SRAM Data Retention Voltage Using Extreme Value Theory" (Mizutani,
Takeuchi, Saraya, Kobayashi and Hiramoto).

Only cells on VDDA
------------------

VDDA feeds the 256 bit cells and the sixteen replica cells and nothing else.
The replica column's BLB side used to be the VDDA pin itself, so that its
precharge joined VDD to VDDA whenever the macro was idle. RBLB is now a net
of its own, precharged from VDD like any BLB (doc/failures/replica_vdda.rst),
and ``tests/test_vdda.py`` walks every netlist from the macro down and fails
if any other element reaches VDDA. The replica's RDONE and SAE moved by less
than 1 ps in the access bench.

DRV of a cell
-------------

DRV is taken in the standby state. VDD stays at its level, an idle row driver
holds the wordline low and the column precharge holds both bitlines at VDD.
The drv bench (``benches/drv.sp``) starts every cell of a 256-cell block in
one state and ramps VDDA slowly from 0.35 V to 0 in steps of 5 mV, then does
the same with every cell in the other state. DRV1 and DRV0 are the levels at
which a stored 1 or a stored 0 is lost, and the cell's DRV is the larger of
the two. ``passram/drv.py`` takes a state as lost at the first point where
the node that stored 0 is above the one that stored 1, and gives the
midpoint between that level and the last one held. A cell whose two nodes
merge without switching in either state is counted and taken at the ramp's
lowest level, 0 V, never dropped; no cell of any block in the runs below
kept both states.

The ramp is a transient at 0.1 mV per ms, with gear integration and
ngspice's default sparse solver. A ``.dc`` sweep gave a different set of
cells for every convergence option (doc/failures/drv_dc_sweep.rst), and a
faster ramp reads DRV low because a cell close to its switching point flips
slowly. About one ramp in a hundred stops on "timestep too small" where
cells switch, with every solver setting tried, and the cause is not found
(doc/failures/drv_ramp_timestep.rst). signoff gives such a run no figures;
CI's 38 blocks all run through, and ``make drv`` runs a stopped block again
from its own deck with the trapezoidal rule and names it. Against a 2.5 mV step the 5 mV step
kept the block's worst cell within 2.1 mV and the cells' mean within 1.1 mV
at tt and fs, but single cells moved by up to 44 mV, mostly upwards: a long
step lets a cell close to its switching point jump early, and in the fine
run several cells switched together. Neither step gives every single cell
free of the solver's path, so we use the bench for block figures (the worst
cell, the mean and sigma of a block) and not for single cells. These
comparisons were made with KLU (runs build/helpers/drv/var/ref_tt_2m5 and
ref_fs_2m5 against survey sample 1, commit 891830b with the working tree);
the sparse solver gave the same worst cell within 2.2 mV and the same mean
within 0.4 mV on three blocks.

The kit draws the mismatch of every MOS instance on its own, so one run of
the bench is 256 independent cells, the size of one passram array. Sample K
of a run uses seed K. The 64 blocks at each temperature below are therefore
the same cells at three temperatures, much as the paper measured one set of
cells at three temperatures.

The slow sweep's DRV is the level from which a cell reads back. ``make
drv-restore`` takes each of the three worst cells of two blocks at tt down to
a level near its swept DRV (quickly to 20 mV above it, then at the ramp's
rate), holds it there for 0.5 s, restores VDDA to VDD and probes the cell,
on a 5 mV grid from 10 mV below to 10 mV above. The lowest level read back
right agrees with the swept DRV within 3.3 mV for all six cell states (run
build/lead/drv_restore against the survey blocks build/drv/survey_tt, the
bench of commit f03ab76, schematic):

======  ====  =====  ============  =============  ==========
Sample  Cell  State  Swept (mV)    Restored (mV)  Difference
======  ====  =====  ============  =============  ==========
1       200   1      145.73        142.50         -3.23
1       120   0      143.54        142.50         -1.04
1       64    0      135.73        132.50         -3.23
2       224   1      143.54        142.50         -1.04
2       87    1      138.54        137.50         -1.04
2       99    0      138.54        137.50         -1.04
======  ====  =====  ============  =============  ==========

Why DRV is not normal
---------------------

In the standby state the nominal cell is symmetric. A mismatch x along the
cell's weak direction makes one state weaker and the other stronger, and the
weaker state sets DRV, so DRV is close to DRV_nom + \|k x\|. That is a folded
normal, with a sharp lower edge and a tail that a Gaussian fitted to the mean
and sigma of every cell misreads. The paper finds the same on measured cells
in its Section 2, where DRV does not lie on a straight line in a normal
quantile plot.

We therefore take the tail from block maxima, as in the paper's Section 3.
The worst cell of each block is one block maximum, and the maxima of
independent blocks tend to a generalised extreme-value (GEV) distribution.
With a shape of zero this is the Gumbel distribution

.. math::

   G(x) = \exp\left(-e^{-(x - \mu)/b}\right)

and the worst cell of an instance of N blocks stays below

.. math::

   x_N = \mu - b \ln\left(-\ln(0.999) / N\right)

with a probability of 99.9%.

Fits
----

``python3 -m passram.gumbel`` fits the block maxima at each temperature in
four ways.

- The maximum-likelihood Gumbel fit gives mu and b with their covariance
  from the observed information. The 95% interval of x_N follows by the delta
  method, as in the paper's Fig. 7.
- A GEV fit gives the shape xi with its 95% interval from the observed
  information. The maxima lie on a straight Gumbel line when that interval
  holds zero. A negative xi bends the tail down towards a bound, and a
  positive one bends it up.
- The method of moments gives b = s sqrt(6)/pi and mu = m - 0.5772 b from
  the maxima's mean m and sample sigma s, so that x_N = m + 0.7797 s (ln N +
  6.330). That is m + 4.93 s for one array, m + 9.26 s for 64 kbit and
  m + 11.42 s for 1 Mbit. These are the estimates that CI prints as goals.
- A Gaussian fit of every cell's DRV gives the 99.9% worst of 256 N cells,
  which is what a normal assumption would predict.

The Gumbel probability plot puts the sorted maxima against the reduced
variate -ln(-ln p), with Gringorten's plotting positions p = (i - 0.44) /
(n + 0.12), so that Gumbel maxima lie on the line x = mu + b y.

Note that the bench resolves a switch to the ramp's time steps, which the
solver stretches to the full 5 mV where no cell is switching. The block
maxima therefore fall on a few levels 5 mV apart and often repeat, and a
probability plot shows them as short steps along the line.

Corner survey
-------------

``make drv`` first runs 8 blocks at each of the five corners and goes on at
the corner whose mean block maximum is highest. The table is from the
schematic bit cell with the kit's mismatch, from the ``make drv`` of commit
9b7df19 (runs ``build/drv/survey_tt`` to ``survey_fs``); no survey block
stopped, and the earlier run of commit 1f98030 on the same bench gave the
same figures.

======  ===========  =====  ==============  ===============  =============
Corner  Supply, V    Temp.  Mean of maxima  Sigma of maxima  Largest block
                     (C)    (mV)            (mV)             maximum (mV)
======  ===========  =====  ==============  ===============  =============
tt      1.20         27     142.9           6.4              151.4
ss      1.08         125    157.2           7.3              168.5
ff      1.32         -40    116.4           3.1              120.7
sf      1.08         -40    148.5           8.7              163.5
fs      1.08         125    221.0           8.6              233.5
======  ===========  =====  ==============  ===============  =============

The fs corner is the worst by a wide margin. There the slow PMOS pull-up of
the high node has to hold it against the leakage of a fast NMOS pull-down
and of the access device from the bitline held at VDD.

Fit at the worst corner
-----------------------

The worst corner is then run with 64 blocks (16,384 cells, as in the paper)
at -40, 27 and 125 C, and ``python3 -m passram.gumbel build/drv`` fits them.
The instances are 256 bit (1 block), 4 kbit (16), 64 kbit (256) and 1 Mbit
(4,096 blocks). The seeds are those of CI's drv rows, so CI's 30 blocks at
fs are samples 1 to 30 of the 125 C set.

The figures below are from ``make drv`` of commit 9b7df19 (survey, -40 C and
27 C) and of commit 2e33632, schematic bit cell with the kit's mismatch. At
27 C sample 51 stopped on a time step, as it had before, and the Makefile's
next step, benches/drv_rerun.py, stopped on a wrong folder pattern. With the
pattern fixed (commit 2e33632) the rest of the target was run with the
Makefile's own commands: the rerun of that block with the trapezoidal rule
(worst cell 213.54 mV, as gear gave it at reltol 1e-4), the 125 C set, in
which no block stopped, and the fit (build/drv/fit.txt, plot
doc/retention_gumbel.png). Every block's figures are from gear except that
one, which the fit names.

=========  ====================  ====================  ====================
Figure     -40 C                 27 C                  125 C
=========  ====================  ====================  ====================
ML mu      219.0 mV              214.1 mV              215.6 mV
           (217.4 to 220.5)      (212.5 to 215.6)      (214.0 to 217.1)
ML b       6.08 mV               6.13 mV               6.01 mV
           (4.93 to 7.24)        (4.98 to 7.29)        (4.91 to 7.12)
GEV xi     -0.102                -0.120                -0.108
           (-0.319 to 0.114)     (-0.326 to 0.086)     (-0.274 to 0.058)
Maxima     mean 222.4 mV,        mean 217.5 mV,        mean 218.9 mV,
           sigma 7.30 mV         sigma 7.27 mV         sigma 7.08 mV
Cells      mean 167.5 mV,        mean 164.6 mV,        mean 168.9 mV,
           sigma 18.42 mV        sigma 17.58 mV        sigma 17.79 mV
Rerun      none                  sample 51 (trap)      none
=========  ====================  ====================  ====================

All three GEV intervals hold zero, so the maxima lie on a straight Gumbel
line (doc/retention_gumbel.png: the sorted maxima against the reduced
variate, with the ML lines). The maxima step in 5 mV levels, as the note
under Fits explains. The worst-case DRV at 99.9% against instance size,
beside the moments estimate of the same 64 blocks, a Gaussian fitted to
every cell, and, at 125 C, CI's moments goals from its 30 blocks (CI run of
commit 9d88320) and the model's Gaussian estimate at fs (the same run):

.. figure:: retention_gumbel.png

   Gumbel probability plot of the 64 block maxima at fs at each
   temperature, with the maximum-likelihood lines (make drv, schematic).

=========  ======  ========================  =========  ==============  =======  ========
Instance   Blocks  ML and 95% interval (mV)  Moments    Gaussian per    CI       Model
                                             (mV)       cell (mV)       goal     Gaussian
=========  ======  ========================  =========  ==============  =======  ========
-40 C
256 bit    1       261.0 (252.4 to 269.6)    258.4      249.9
4 kbit     16      277.8 (266.1 to 289.6)    274.2      260.2
64 kbit    256     294.7 (279.8 to 309.7)    290.0      269.6
1 Mbit     4096    311.6 (293.4 to 329.7)    305.8      278.2
27 C
256 bit    1       256.4 (247.8 to 265.0)    253.4      243.2
4 kbit     16      273.4 (261.7 to 285.2)    269.1      253.0
64 kbit    256     290.4 (275.5 to 305.4)    284.8      262.0
1 Mbit     4096    307.4 (289.3 to 325.5)    300.5      270.2
125 C
256 bit    1       257.1 (248.9 to 265.4)    253.8      248.4           254.2    249.6
4 kbit     16      273.8 (262.5 to 285.1)    269.1      258.4           269.5    260.4
64 kbit    256     290.4 (276.1 to 304.8)    284.4      267.4           284.8    270.0
1 Mbit     4096    307.1 (289.8 to 324.5)    299.7      275.7           300.1    278.7
=========  ======  ========================  =========  ==============  =======  ========

The Gaussian fit of every cell reads the tail 9 to 37 mV low against the
ML fit of the block maxima, as the folded distribution leads us to expect,
and so does the model's Gaussian estimate (7 to 28 mV low at 125 C). The
moments estimates lie 2.6 to 7.4 mV below the ML fit, inside its interval,
and CI's goals from 30 blocks lie within 0.4 mV of the moments estimate of
all 64. The highest figure is the 1 Mbit instance at -40 C: 311.6 mV, with
an upper 95% bound of 329.7 mV. At the fs process DRV hardly depends on
temperature: the mean block maximum is 222.4 mV at -40 C, 217.5 mV at 27 C
and 218.9 mV at 125 C. Why it does not fall with temperature was not
analysed.

Model
-----

The error model (``passram/model.py``) treats each stored state on its own,
because the larger of DRV1 and DRV0 has its V-shaped minimum at the nominal
cell, where its gradient is zero. The model puts a DC noise source in series
with the gates of each inverter of the bit cell and, in the standby state
(wordline at 0, both bitlines at VDD), sweeps that noise at VDDA levels from
40 to 400 mV in 20 mV steps. Each sweep starts where the stored state is the
cell's only one, and the state's hold margin is the noise at which it is
lost, so a state that is already lost has a negative margin. A state's DRV
is the VDDA at which its margin reaches zero. The margin's Taylor mean and
first-order sigma come from the threshold sensitivities of the six cell
devices, and their gradients give the correlation between the two states'
margins (about -0.7 above the nominal merge at tt). From the two correlated
Gaussian margins the model computes the probability that a cell loses either
state at each VDDA, and from that the distribution of max(DRV1, DRV0) and
the Gaussian worst case of an instance of N blocks at 99.9%.

The nominal cell never switches. Its two states merge near 65 mV at tt,
below which both margins are zero, and the model continues the mean margin
below the lowest resolved level on the line through the two lowest resolved
levels. Its own slow sweep, in both states, prints ``drv_nominal_switched``
= 0 at every corner, which the model reports and does not fail on.

The model against the drv bench, both on the schematic bit cell (model runs
build/helpers/model/tt and fs and build/lead/model_corners at ss, ff and sf;
drv bench run build/lead/drv_ci, 30 blocks at fs and 2 at each other corner,
the CI set of rows; the CI run of commit 9d88320 gave the same figures):

======  ===============  ================  ===============  ==============
Corner  DRV1 = DRV0,     Cell DRV, model,  Cell DRV, drv    Model's
        model, mean /    mean / sigma      bench, mean /    Gaussian worst
        sigma (mV)       (mV)              sigma (mV)       of 1 block (mV)
======  ===============  ================  ===============  ==============
tt      72.6 / 27.1      91.7 / 14.2       95.4 / 15.4      165.0
ss      89.8 / 24.1      107.5 / 13.2      108.4 / 16.2     177.3
ff      54.2 / 29.6      73.6 / 13.1       74.9 / 14.0      139.5
sf      74.6 / 23.0      93.4 / 15.7       93.4 / 17.2      175.0
fs      148.7 / 26.3     166.7 / 15.0      169.1 / 17.2     249.6
======  ===============  ================  ===============  ==============

The model's mean DRV is within 4 mV of the bench at every corner, and its
sigma 0.9 to 3.0 mV low. Its per-state sigma comes from the slope of the margin
at the foot of the curve, where the margin rises about 0.36 V per V of VDDA
at tt, against about 0.49 V per V higher up. The model's decks add about
30 CPU s to a corner (``drv_cpu_s``) and run beside its chain of decks.

Running it
----------

``make drv`` runs the survey, the 64 blocks at each temperature and the fit
(``DRV_JOBS`` ngspice processes at once, 4 by default). It writes the tables
to ``build/drv/fit.txt`` and the plot to ``doc/retention_gumbel.png``. The
fit fails if a survey corner or a temperature lacks a block or holds an extra
one, if a block's printed worst, mean or count of unswitched cells disagrees
with its own cells file, or if a cells file is garbled or short of its 256
cells. A block whose ramp stopped on a time step is run again with the
trapezoidal rule by benches/drv_rerun.py, which fails if any block failed
otherwise or if the rerun stops too. With ``DRV_JOBS=8``, the run of commit
9b7df19 took 31.0 minutes and 227 CPU minutes (user and system) for the
survey, the -40 C set and the 27 C set, and the steps run after the fix of
commit 2e33632 took 1.1 minutes (66 CPU s) for the rerun and 9.6 minutes
and 70 CPU minutes for the 125 C set and the fit: 298 CPU minutes for the
232 blocks, about 77 CPU s a block.

In CI the drv bench runs 30 blocks at fs and two at each other corner, for
the rows drv_block_worst, drv_block_max_mean and drv_block_max_sigma, the
cells' mean and sigma at every corner, and the goals of the moments
estimate. The 38 blocks took 42.8 CPU minutes with eight at once (run
build/lead/drv_ci), 38.1 in the CI run of commit 9d88320 and 41.6 in that of
commit b822b5c, against the 15
CPU minutes that the simulation budget gives them; ci_drv_bench_cost in signoff/pending holds the figure and
doc/failures/drv_bench_cost.rst the attempts to lower it.

In the CI runs of commits 9d88320 and b822b5c the 30 blocks at fs gave block maxima from
207.6 to 233.5 mV, a mean of 219.2 mV and a sigma of 7.08 mV, so the goals
print 254.2, 269.5, 284.8 and 300.1 mV for 1, 16, 256 and 4,096 blocks
(256 bit to 1 Mbit). No cell of the 38 blocks kept both states.
