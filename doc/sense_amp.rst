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

benches/sense.sp feeds the sense amplifier the way the array does. Two 25 fF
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

Every corner meets the specification's 15 mV sigma and the 8 mV design target.
The decision meets 200 ps at ss, but at sf (1.08 V, -40 C) some samples take
up to 220 ps.

Read path block check, from benches/blocks/readpath.sp on the schematic, one
run at each corner without mismatch. Recovery is counted from PCH_N at 50 %
until the lower line of the pair is within 20 mV of VDD, and Q is valid at
10 % or 90 % of VDD into 20 fF.

=============================  ======  ======  ======  ======
Figure                         Limit   tt      ss      sf
=============================  ======  ======  ======  ======
recovery after a 300 mV read   500 ps  236 ps  350 ps  235 ps
recovery after a write         1.0 ns  461 ps  681 ps  454 ps
SBL/SBLB recovery                      71 ps   102 ps  70 ps
decision, 50 mV                200 ps  90 ps   137 ps  135 ps
Q valid after SAE, read of 1   600 ps  372 ps  590 ps  481 ps
Q valid after SAE, read of 0   600 ps  322 ps  518 ps  444 ps
DONE after SAE                         286 ps  466 ps  387 ps
=============================  ======  ======  ======  ======

Q of a read of 1 meets 0.6 ns at ss with only 10 ps to spare. The block check
was not run at ff or fs.
