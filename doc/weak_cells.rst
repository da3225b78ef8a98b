Weak-cell bench
===============

The N-curve rows show that a cell holds its data, but not that the macro can
write a weak cell or read it with enough split. The WTV rows cannot show the
first, because WTV is taken with both bitlines at the supply, so the access
device never has to overpower the pull-up. The weak-cell bench
(``python3 -m passram.weakcell``, bench ``weak``) therefore puts cells of the
macro at their most likely failing points and runs the access sequence on
them.

Worst point
-----------

The worst point is found on the lone cell (``benches/weak_cell.sp``), whose
six devices are the bit cell's own with a DC source in series with each gate.
A positive source value weakens its device by that much threshold. One figure
of the cell is taken nominally and with each device weakened by one threshold
sigma in turn (3.9 mV um for NMOS and 2.2 mV um for PMOS over the square root
of the gate area, which gives 27.9 mV for PG, 16.1 mV for PD and 15.8 mV for
PU). With g the change of the figure for each one-sigma step, the point::

    shift_d = -4 sigma_d g_d / |g|

is 4 sigma from the nominal cell in the direction that lowers the figure
fastest. Its mirror image, with the two halves of the cell exchanged, is the
worst point for the other data value.

=========  =======================================================  ==================================
Cell       Figure of the lone cell                                  Macro check
=========  =======================================================  ==================================
write      write trip: BL level, swept down with WL and BLB at the  the cell flips 0 and 1 before the
           supply, at which Q falls through half the supply          wordline falls, and reads back
read       read current out of BL with Q at 0 and WL, BL, BLB at    split at SBL/SBLB when SAE rises,
           the supply                                               read right after the opposite value
=========  =======================================================  ==================================

The shifted cells sit at row 15, column 0 of the four bits of one word, inside
the extracted slice: the read-worst cell in bit 0, where the access bench
measures the split, the write-worst cell in bit 1, the read-worst cell's
mirror image in bit 2 and the write-worst cell's mirror image in bit 3. The
command copies the slice's extracted subcircuit as slice_weak and puts each of
the cell's six gates behind a DC source of its shift, the same construction as
the lone cell. Its devices are found by their nets (``xc15_q``, ``xc15_qb``
and ``WL15``). The variant levels in ``netlist/weak.sp`` put slice_weak in
bit 0; the command copies that variant's bit once for each cell, each copy
taking its shifts from parameters of its own (``read0_``, ``write0_``,
``read1_`` and ``write1_``), and builds the array and macro around them
(``passram_weak_word``). The four cells see the same extracted columns,
replica and control as the access bench.

=====  ===============================  ======================================
Bit    Cell                             Measured
=====  ===============================  ======================================
0      read-worst                       split for the read of 0 (cycle 3)
1      write-worst                      flip for the write of 0 (cycle 2)
2      read-worst, mirror image         split for the read of 1 (cycle 5)
3      write-worst, mirror image        flip for the write of 1 (cycle 4)
=====  ===============================  ======================================

One macro run a corner carries the access sequence: write 1, read 1, write 0,
read 0, write 1 and read 1, on all four bits at once. The write of 0 over a 1
(cycle 2) is the weak direction of bit 1's cell and the write of 1 over a 0
(cycle 4) that of bit 3's. The read of 0 right after a read of 1 (cycle 3) is
the weak direction of bit 0's cell and the read of 1 right after a read of 0
(cycle 5) that of bit 2's. Each write is read back in the next cycle on the
same bit's Q.

For writing, the access device on the side being pulled down dominates: at
ss the worst point weakens it by 101 mV, strengthens its pull-up by 18 mV,
and weakens the other access device by 28 mV. For reading, the access device
and pull-down of the discharging side take almost all of it (110 mV and
11 mV at ss). These shifts are those of run build/sim_weak1_ss (commit
70348f8, lone cell on the schematic).

The macro run's operating point goes straight to source stepping
(``noopiter gminsteps=0``). The direct Newton attempt that ngspice makes by
default fails on this deck, and with it the operating point cost three to six
times as much at tt, ss and ff. Every node of the initial transient solution
stays within 2 uV of the old setting's at every corner
(doc/failures/operating_point_direct_attempt.rst). The command fails a run
whose log shows a fallback to a transient operating point or an ``.ic`` that
missed its node, and it prints the CPU time of its ngspice runs as
``cpu_s``.

Results
-------

From ``signoff sim signoff/passram.toml weak`` at each corner (runs
build/sim_weak1_tt to build/sim_weak1_fs; commit 70348f8 at tt and ss and
46ecefd at ff, sf and fs, which differ in the model only), extracted slice in
all four bits, every other block schematic. The write figure of the lone cell
is its write trip voltage, and the read figure is its read current. The
margin is the time from the write-worst cell flipping to the wordline at 50 %
falling, for the write of 0 and the write of 1. The split is taken at
SBL/SBLB when SAE rises, for the read of 0 right after a read of 1 and the
read of 1 right after a read of 0.

======  =================  ===================  =================  ==================  ===============
Corner  write trip, V      write margin, ns     read current, uA   split, mV           wrong reads
        nominal / shifted  write 0 / write 1    nominal / shifted  read 0 / read 1     write / read
======  =================  ===================  =================  ==================  ===============
tt      0.373 / 0.274      0.7579 / 0.6945      61.7 / 50.2        175.01 / 181.98     0 / 0
ss      0.321 / 0.223      1.2565 / 1.1361      32.9 / 25.1        139.47 / 146.04     0 / 0
ff      0.437 / 0.340      0.5050 / 0.4658      100.9 / 86.2       206.02 / 213.53     0 / 0
sf      0.243 / 0.137      0.7742 / 0.6841      40.3 / 29.6        134.06 / 140.44     0 / 0
fs      0.411 / 0.312      1.0843 / 0.9979      47.7 / 38.5        161.94 / 168.24     0 / 0
======  =================  ===================  =================  ==================  ===============

The write-worst cell flips both ways before the wordline falls at every
corner, with the least time to spare at ff (0.466 ns). The read-worst cell's
split stays above the 100 mV row at every corner, lowest at sf (134.1 mV).
Against the two runs a corner of the CI run of commit 6b64e1a, the rows
moved by at most 0.19 % (weak_cell_write: 0.695, 1.134, 0.466, 0.684 and
0.999 ns then, at tt, ss, ff, sf and fs) and 0.16 mV (weak_cell_split:
175.0, 139.4, 206.0, 134.1 and 162.1 mV then). Putting the mirror images in
bits 2 and 3 beside the 0-side cells therefore moves no figure. The old
command with its two runs, run again on commit 086674e on the same machine
(build/sim_weak_old_tt to build/sim_weak_old_fs), gave weak_cell_write
0.6946, 1.1335, 0.4658, 0.6844 and 0.9993 ns and weak_cell_split 175.00,
139.42, 206.01, 134.06 and 162.07 mV, so the one run differs from it by at
most 0.23 % (ss) and 0.13 mV (fs).

Cost
----

A corner is now one macro run of 8,117 transient iterations at tt, against
5,534 and 8,114 in the two runs before (the first of which stopped after
cycle 3), and an operating point of 208 iterations against 727 in each. CPU
time is user plus system from the system (``os.wait4`` in the command, which
prints it as ``cpu_s``, and ``/usr/bin/time`` around ``signoff sim``, which
adds signoff's own few seconds). The runs shared the 8 cores with up to seven
other simulations.

======  ==================  =============  ====================
Corner  One run, ``cpu_s``  One run, wall  Two runs, CPU / wall
======  ==================  =============  ====================
tt      235                 238            631 / 354
ss      197                 200            929 / 599
ff      240                 242            544 / 295
sf      240                 242            522 / 284
fs      221                 224            511 / 279
======  ==================  =============  ====================

The two runs are the command of commit 086674e with its two ngspice
processes side by side (build/sim_weak_old_tt to build/sim_weak_old_fs),
timed the same way with ``/usr/bin/time``, so their CPU includes signoff's
own few seconds. At ss the old deck's operating point failed dynamic and true
gmin stepping before source stepping found it, which is most of its extra
cost there. Over the five corners the command now takes 1,133 CPU s against
3,137, and each corner needs one core instead of two.
