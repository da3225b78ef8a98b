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

DRV of a cell
-------------

DRV is taken in the standby state. VDD stays at its level, an idle row driver
holds the wordline low and the column precharge holds both bitlines at VDD.
The drv bench (``benches/drv.sp``) starts every cell of a 256-cell block in
one state and ramps VDDA slowly from 0.35 V to 0 in steps of 5 mV, then does
the same with every cell in the other state. DRV1 and DRV0 are the levels at
which a stored 1 or a stored 0 is lost, and the cell's DRV is the larger of
the two. A cell whose two nodes merge without switching in either state is
counted and taken at the ramp's lowest level, 0 V, never dropped.

The kit draws the mismatch of every MOS instance on its own, so one run of
the bench is 256 independent cells, the size of one passram array. Sample K
of a run uses seed K. The 64 blocks at each temperature below are therefore
the same cells at three temperatures, much as the paper measured one set of
cells at three temperatures.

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
schematic bit cell with the kit's mismatch (runs ``build/drv/survey_tt`` to
``build/drv/survey_fs`` of ``make drv``, commit 891830b plus the working
tree).

======  ===========  =====  ==============  ===============  =============
Corner  Supply, V    Temp.  Mean of maxima  Sigma of maxima  Largest block
                     (C)    (mV)            (mV)             maximum (mV)
======  ===========  =====  ==============  ===============  =============
tt      1.20         27     142.6           6.2              150.1
ss      1.08         125    157.0           7.7              168.5
ff      1.32         -40    116.1           3.7              119.6
sf      1.08         -40    149.5           8.4              163.5
fs      1.08         125    221.2           8.2              233.5
======  ===========  =====  ==============  ===============  =============

The fs corner is the worst by a wide margin. There the slow PMOS pull-up of
the high node has to hold it against the leakage of a fast NMOS pull-down,
and at 125 C that leakage is at its largest.

Fit at the worst corner
-----------------------

The worst corner is then run with 64 blocks (16,384 cells, as in the paper)
at -40, 27 and 125 C. The parameters, the GEV shape and the worst-case DRV
against instance size come from that run.

=========  =======  =======================================
Instance   Blocks   Cells
=========  =======  =======================================
256 bit    1        256
4 kbit     16       4,096
64 kbit    256      65,536
1 Mbit     4,096    1,048,576
=========  =======  =======================================

These runs have not been made yet, so this section holds no figures and
``doc/retention_gumbel.png`` does not exist.

Model
-----

The error model's per-state Gaussian estimate of the worst-case DRV for the
same instance sizes follows.

Running it
----------

``make drv`` runs the survey, the 64 blocks at each temperature and the fit
(``DRV_JOBS`` ngspice processes at once, 4 by default). It writes the tables
to ``build/drv/fit.txt`` and the plot to ``doc/retention_gumbel.png``. The
fit fails if a survey corner or a temperature lacks a block or holds an extra
one, if a block's printed worst, mean or count of unswitched cells disagrees
with its own cells file, or if a cells file is garbled or short of its 256
cells. Two schematic blocks at tt took 183 CPU s together (``signoff sim`` with
``--samples 2`` on commit 891830b plus the working tree), so the 232 blocks
of ``make drv`` need about 350 CPU minutes, close to 90 minutes of wall time
with four processes.
