Sense amplifier, output latch and precharge
===========================================

Each bit reads through one StrongARM latch on SBL and SBLB, followed by a
set-reset output latch that drives the Q pin. Every bitline pair and the
SBL/SBLB pair of each bit carry the same precharge cell.

Sense amplifier
---------------

While SAE is low, four PMOS hold OUT, OUTB and the input pair drains (XL, XR)
at VDD. When SAE rises, the tail turns on and the input pair discharges XL and
XR at rates set by SBL and SBLB. Once XL or XR has fallen by one threshold the
cross-coupled NMOS conduct, both outputs sag, and the cross-coupled PMOS
restore the losing side. OUTB falls when SBL is above SBLB.

=============  ===============  ==============================================
Devices        W / L (um)       Reason
=============  ===============  ==============================================
tail           2.0 / 0.13       strong, so that the pair sets the speed
input pair     4.0 / 0.18       0.72 um2 for offset, wide for gain near VDD
NMOS latch     3.0 / 0.30       its mismatch reaches the input almost undivided
PMOS latch     1.5 / 0.15       fast recovery of the losing side
reset PMOS     0.4 and 0.3      outputs and XL, XR back at VDD within precharge
=============  ===============  ==============================================

The first phase of a StrongARM gains only about 2 Vt / Vov, and with the
inputs at VDD that is close to 1. The NMOS latch is therefore nearly as large
as the input pair, and the input pair is wide at its area to lower Vov. In
the drawn slice the two halves are mirror images about the column's centre
line, which keeps the systematic offset near 0.3 mV (doc/slice.rst).

Note that SBL and SBLB float from the moment SAE rises, since the read mux
closes with SAE. The channel charge of the input pair then comes from SBL and
SBLB, which fall to about 0.5 V during the decision. The split is kept, but
the input pair ends nearly off, so the last part of the decision is slow
(doc/failures/sense_slow_resolution.rst).

Output latch
------------

OUT and OUTB each drive one inverter and the done gate and nothing else,
because a latch gate hung on them gives an offset that follows the last Q
(doc/failures/output_latch_state_offset.rst). The inverted OUT pulls Q low
directly, and the inverted OUTB pulls it high through one more inverter. A weak
keeper holds Q while both sense outputs are high. DONE is a NAND of OUT and
OUTB, built as two stacks in opposite order so that both inputs load alike.

Precharge
---------

Two 0.5 um PMOS pull the lines to VDD and a 0.3 um PMOS equalizes them, all
gated by PCH_N. The same cell on SBL/SBLB sets both sense inputs equal before
every read and recovers them from the 0.5 V left by the decision.

Sense bench
-----------

benches/sense.sp feeds the sense amplifier the way the array does, except
that SBL and SBLB carry no wire capacitance. The macro's sense lines carry the
wire of four columns, which raises the offset (see Results). Two 25 fF
bitlines are precharged, one is discharged by a cell current for 400 ps, and
the split reaches SBL/SBLB through the column mux, with three idle mux
columns on SBL. RSEL_N and SAE rise together through 1 kohm with 50 ps edges,
and the output latch with 20 fF on Q loads the outputs. The bench first checks
that -80 mV and +80 mV give opposite decisions (else the run fails), then
bisects the applied split 12 times. The offset is SBL minus SBLB at SAE 50 %,
the mean of the last split on either side. The last run applies 50 mV and
gives the time from SAE at 50 % to OUTB at 50 %. A run takes about 6 s.

Results
-------

Offset and decision time, from the sense bench on the schematic, 30 mismatch
samples at each corner (``signoff sim`` with a scratch configuration, ``-j 2``);
the CI run of commit 2660367 (``signoff run``, schematic) gave the same
figures.

======  ================  ================  ===================
Corner  offset sigma, mV  offset range, mV  decision, 50 mV, ps
======  ================  ================  ===================
tt      6.43              -14.4 to 12.9     103 to 113
ss      6.43              -14.7 to 12.5     156 to 172
ff      6.59              -13.9 to 13.0     72 to 79
sf      6.02              -14.9 to 11.7     187 to 220
fs      7.51              -15.5 to 13.5     106 to 114
======  ================  ================  ===================

Every corner meets the specification's 15 mV sigma, and the bench, without
wire on SBL and SBLB, meets the 8 mV design target. With 5 fF on each of SBL
and SBLB, the same samples gave an offset sigma of 9.32 mV at tt, 9.19 mV at
ss and 9.72 mV at ff, within the 15 mV but above the 8 mV design target
(``signoff sim`` of a scratch copy of the bench with that load, run
sense_wire_run on commit 3cd39f5, schematic, 30 samples, 9.2 CPU minutes).
The decision meets 200 ps at ss, but at sf (1.08 V, -40 C) some samples take
up to 220 ps.

Read path bench
---------------

benches/blocks/readpath.sp reads 0, 1 and 0 through a column of real bit
cells, precharge, the column mux, the sense amplifier and the output latch, on
the schematic and without mismatch. The column carries all 16 cells of
netlist/bitcell.sp on BL and BLB, with the 9 fF wire estimate that the
schematic columns carry on each line (netlist/levels.py). The old bench's 25
fF stood for the wire and the cells together. With the cells, precharge and
mux on it, BL now measures 16.4 fF at tt (10 uA drawn for 305 ps in a scratch
deck, build/rp_scratch/cap.sp, from the tt deck of commit c38b646). Row 0
holds 0 and is read in the first and third cycles, and row 1 holds 1 and is
read in the second. Rows 2 to 15 have their wordlines at 0 V and hold 1, so
that their leakage onto BLB works against the two reads of 0. Each read
wordline is driven by a row_driver from a PA pulse through 1 kohm with a 50 ps
edge, and is loaded by its 10 fF wire estimate and the gates of the other 15
columns' access devices, as in the dummy row. Three idle mux columns load SBL
and SBLB, and Q carries 20 fF. Every cell starts from an ``.ic`` on its Q and
QB.

The controls are ideal pulses through 1 kohm with 50 ps edges, in cycles of
2.5 ns:

==================  ========  ========  ==========================================
Signal              Rises     Falls     Reason
==================  ========  ========  ==========================================
PCH_N               0.6 ns    2.25 ns   precharge off, then the wordline
PA (row 0 or 1)     0.65 ns   2.0 ns    wordline at 50 % at 0.754 ns at tt
SAE, RSEL_N, WLOFF  0.88 ns   2.25 ns   split at SAE of about 220 mV at tt
==================  ========  ========  ==========================================

The SAE time was set so that the split at SAE at tt matches the access bench's
(215.7 to 223.2 mV, read_split_nominal in the README's CI run of commit
6b64e1a). SAE comes 155 ps after the wordline at tt. RSEL_N closes the mux and
WLOFF takes the wordline down at SAE, as the control block does on a read. The
times are fixed, so the split follows each corner's cell current. The access
bench's replica times SAE from that corner's own cells and reads 182.8 to
189.3 mV at ss, while this bench gives 62 mV at ss and 441 to 447 mV at ff.
Its decision and Q delays are therefore taken at a smaller split than the
macro's at the slow corners and a larger one at ff.

The split at SAE is SBL minus SBLB at SAE 50 %, negative for a read of 0. The
level of Q is sampled just before the next cycle, and read_errors counts the
reads that leave Q at the wrong level. Recovery is counted from PCH_N at 50 %
until the lower line of the pair is within 20 mV of VDD. Besides the read
column, the bench keeps two precharge pairs of its own, each a 25 fF bitline.
One is discharged by a current sink to the split budget's 300 mV, which a cell
on a fixed SAE time would not give at every corner, and the other is pulled to
0 V by a write driver device. Q is valid at 10 % or 90 % of VDD.

Runs build/sim_rpc (``signoff sim --corner tt,ss,ff,sf,fs -j 1``, commit
c38b646, schematic):

=====================================  ======  ======  ======  ======  ======  ======
Figure                                 Limit   tt      ss      ff      sf      fs
=====================================  ======  ======  ======  ======  ======  ======
split at SAE, first read (0), mV               -219.8  -62.0   -446.8  -119.7  -127.3
split at SAE, second read (1), mV              218.7   61.6    441.3   119.2   126.8
split at SAE, third read (0), mV               -218.7  -61.6   -441.3  -119.2  -126.6
wordline to SAE, ps                            155     119     175     139     136
decision, read of 1, ps                200 ps  84.7    131.0   61.3    123.0   96.6
Q valid after SAE, read of 1, ps       600 ps  322     566     211     423     431
Q valid after SAE, read of 0, ps       600 ps  274     496     183     389     358
DONE after SAE, read of 1, ps                  236     441     152     327     323
SBL/SBLB recovery, ps                          112     129     99      99      135
read column swing at PCH_N fall, mV            524     213     931     319     363
read column recovery, ps                       147     177     122     132     180
recovery after a 300 mV read, ps       500 ps  237     350     158     235     319
recovery after a write, ps             1.0 ns  462     682     310     454     613
read_errors                            0       0       0       0       0       0
=====================================  ======  ======  ======  ======  ======  ======

The decision of a read of 0 is within 0.1 ps of the read of 1. Q of a read of
1 at ss is valid 34 ps inside 0.6 ns, at a split of 62 mV. The read column
recovers faster than the 25 fF pair, even from its larger swing at tt and ff,
because it is lighter and because the read mux opens again at 2.25 ns, so that
the SBL/SBLB precharge pulls on it too. With RSEL_N held high through that
precharge the column took 202 ps at tt (build/rp_scratch/run.sp). SBL and SBLB
now recover in 99 to 135 ps, where the bench with current sinks gave 70 to 102
ps at tt, ss and sf, because SAE is high for 1.37 ns instead of 0.95 ns and
the decision pulls them further down.

The leakage of rows 2 to 15 hardly matters. At fs (125 C) they cut the split
of the reads of 0 by 0.2 mV against rows holding 0, which cut the read of 1 by
the same amount. At ss the splits agree within 0.01 mV (scratch runs
sim_rpc_hold0 on a copy of commit c38b646 with rows 2 to 15 at 0).

A missed ``.ic`` does not show in the figures. With row 0's Q written as
``xc0.qq``, the cell still starts at 0 from its QB condition and every figure
is the same, but ngspice warns "IC on non-existent node - xc0.qq, ignored".
signoff then reports the run as not measured, and the post step
``passram.runlog``, run in the run folder, exits 1 on that line (scratch run
build/sim_rpc_ic_wrong on a copy of commit c38b646 with the post step added to
its configuration). With the names right, the same configuration passes with
missed_initial_conditions = 0 (build/sim_rpc_post).

tests/test_readpath.py checks the deck itself: 16 cells on the column, two
read rows driven by row drivers and holding 0 and 1, no source on a bitline or
read wordline, and Q and QB of every cell set once to opposite rails.

The five corners took 37.4 CPU s together (user plus system of ``signoff
sim``), against 10.8 s for the bench with current sinks on commit 086674e (run
sim_rp_old). With the output latch's inputs swapped
(tests/faults/output_latch_swap.patch on a copy of commit c38b646, runs
sim_rpc_fault) every corner reads all three values wrong (read_errors = 3),
with the same splits and decisions, in 45.6 CPU s for the five corners.