Bit cell sizing
===============

The bit cell is a 6T cell with minimum access and pull-up devices and a
pull-down three times as wide as the access device. Every device has the
minimum length of 0.13 um.

======  ============  =========  =========  =====================================
Device  Kind          W (um)     L (um)     Reason
======  ============  =========  =========  =====================================
XPDL    sg13_lv_nmos  0.45       0.13       cell ratio 3, SVNM at mean - 4 sigma
XPGL    sg13_lv_nmos  0.15       0.13       minimum, read current is ample
XPUL    sg13_lv_pmos  0.15       0.13       minimum, write margin is ample
======  ============  =========  =========  =====================================

The QB side (XPDR, XPGR, XPUR) is the mirror image. The replica cell has the
same devices and junctions with Q tied to VSS.

How the cell is judged
----------------------

We size the cell from its N-curves, following Section III of "Failure
Analysis for Ultra Low Power Nano-CMOS SRAM Under Process Variations" (Singh,
Mathew, Pradhan and Mohanty). The testbench ``benches/ncurve.sp`` holds WL,
BL and BLB at the supply and sweeps QB, with Q holding 1, from -0.1 V to the
supply plus 0.1 V in 1 mV steps. The current that the sweep source drives
into QB crosses zero at A (the read state), B (the metastable point) and C
(the flipped state). ``passram/ncurve.py`` reads the sweep and prints:

=======  =====  ==============================================
Figure   Unit   Definition
=======  =====  ==============================================
svnm     V      V_B - V_A
sinm     A      largest current between A and B
wtv      V      V_C - V_B
wti      A      most negative current between B and C
spnm     V*A    integral of I dV from A to B
wtp      V*A    integral of I dV from B to C
iread    A      current out of BLB at A, the cell's own read state
=======  =====  ==============================================

The same run then sweeps Q with QB holding 1 and prints the same figures with
the suffix ``_q`` (``iread_q`` is the current out of BL). Only the QB half is
judged. Each inner node is reached through a link resistor that is opened
while the other node is swept, so both halves belong to the same cell and the
same mismatch draw.

The limits are SVNM and WTV of at least 120 mV at mean minus 4 sigma of 30
mismatch samples at every corner. For the nominal cell we aimed at 160 mV of
SVNM at fs, 160 mV of WTV at sf and 20 uA of read current at ss, and then at
the smallest area.

Nominal sweep
-------------

The sweep ran the ncurve testbench at tt, sf, fs and ss on a copy of the
schematic whose widths and lengths were parameters, one ``signoff sim`` run
per corner with the sizes given by ``--at``. The access device is
0.15/0.13 um throughout. With minimum pull-ups, the cell ratio (PD against PG)
gives:

=====  ==========  ==========  ==========  ==========  ===========
PD W   Cell ratio  SVNM tt     SVNM fs     WTV sf      iread ss
=====  ==========  ==========  ==========  ==========  ===========
0.15   1           0.400 V     0.324 V     0.509 V     25.2 uA
0.30   2           0.435 V     0.355 V     0.511 V     28.2 uA
0.45   3           0.465 V     0.383 V     0.523 V     32.9 uA
0.60   4           0.479 V     0.397 V     0.533 V     35.8 uA
=====  ==========  ==========  ==========  ==========  ===========

At PD 0.45 um the pull-up ratio (PU against PG) gives:

===========  ==========  ==========  ==========
PU W/L       SVNM fs     WTV sf      WTV tt
===========  ==========  ==========  ==========
0.15/0.13    0.383 V     0.523 V     0.618 V
0.30/0.13    0.390 V     0.526 V     0.614 V
0.15/0.26    0.376 V     0.540 V     0.631 V
0.30/0.26    0.384 V     0.529 V     0.621 V
===========  ==========  ==========  ==========

Every point of both tables meets the nominal targets, even the cell with all
devices at minimum size. The pull-up hardly moves either margin, because WTV
is taken from the read N-curve, where the bitlines stay at the supply. The
pull-ups therefore stay at minimum. A longer access device (0.26 um) cuts the
read current at ss to 21.8 uA with PD 0.30 um and PU 0.15/0.26 um, too close
to 20 uA, so the access device stays at minimum too.

Mismatch
--------

The nominal margins say little about the limit, because mismatch spreads B
widely (from 0.41 V to 0.67 V at fs in the all-minimum cell). The spread is
largest at fs, so we ran 30 samples at fs for each candidate, on the same
parametrized schematic:

==================  ===========  ===========  ===============  ===============
PD / PG / PU W      SVNM mean    SVNM sigma   SVNM mean - 4s   WTV mean - 4s
==================  ===========  ===========  ===============  ===============
0.15 / 0.15 / 0.15  0.353 V      84.6 mV      0.015 V          0.235 V
0.30 / 0.15 / 0.15  0.368 V      64.5 mV      0.110 V          0.315 V
0.36 / 0.15 / 0.15  0.379 V      58.6 mV      0.145 V          0.344 V
0.40 / 0.15 / 0.15  0.385 V      55.1 mV      0.165 V          0.361 V
0.45 / 0.15 / 0.15  0.391 V      51.4 mV      0.186 V          0.380 V
0.30 / 0.30 / 0.30  0.347 V      44.1 mV      0.171 V          0.390 V
0.60 / 0.30 / 0.30  0.388 V      31.2 mV      0.263 V          0.467 V
==================  ===========  ===========  ===============  ===============

All lengths are 0.13 um. PD 0.36 um and 0.40 um already pass, but a sigma
taken from 30 samples has a standard error of about 13 %, which is about
30 mV on 4 sigma at fs. PD 0.45 um is the narrowest pull-down that stays
above 120 mV by two standard errors, and it is narrower in total than
scaling the whole cell up (0.30 / 0.30 / 0.30).

Results
-------

The chosen cell, ``netlist/bitcell.sp``, run through ``benches/ncurve.sp``
with 30 mismatch samples at each corner, from the schematic (the CI run of
commit 2660367, ``signoff run``; the read current is the nominal cell's, as
the weakread bench of the same run printed it):

======  =========  ==========  ================  =========  ==========  ===============  ===========
Corner  SVNM mean  SVNM sigma  SVNM mean - 4s    WTV mean   WTV sigma   WTV mean - 4s    iread
======  =========  ==========  ================  =========  ==========  ===============  ===========
tt      0.470 V    29.8 mV     0.351 V           0.614 V    25.9 mV     0.510 V          61.7 uA
ss      0.417 V    29.6 mV     0.299 V           0.565 V    25.5 mV     0.462 V          32.9 uA
ff      0.515 V    30.2 mV     0.394 V           0.661 V    26.2 mV     0.556 V          100.9 uA
sf      0.466 V    16.4 mV     0.401 V           0.521 V    14.3 mV     0.463 V          40.3 uA
fs      0.391 V    51.4 mV     0.186 V           0.564 V    46.1 mV     0.380 V          47.7 uA
======  =========  ==========  ================  =========  ==========  ===============  ===========

The read current is that of the nominal cell. Every sample at every corner
gave three crossings. A bench run takes about 1.5 s.
