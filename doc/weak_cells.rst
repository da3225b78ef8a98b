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
PU). With g the change of the figure for each one-sigma step, the point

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

The read-worst cell is the cell of row 15 in column 0 of bit 0, where the
access bench measures the split, and the write-worst cell is the cell at the
same place in bit 1. Both sit inside the extracted slice. The command copies
the slice's extracted subcircuit as slice_weak and puts each of the cell's
six gates behind a DC source of its shift, the same construction as the lone
cell. Its devices are found by their nets (``xc15_q``, ``xc15_qb`` and
``WL15``). The variant levels in ``netlist/weak.sp`` put slice_weak in bit 0
with the read shifts; the command copies that variant's bit, array and macro
so that bit 1 holds a second slice_weak with the write shifts
(``passram_weak_pair``). The two cells see the same extracted columns,
replica and control as the access bench.

The access sequence writes 1, reads 1, writes 0, reads 0, writes 1 and reads 1
on both bits at once. Two macro runs go side by side, one ngspice process
each. The first holds both cells at their points for the 0 side and stops
after cycle 3, which has the write of 0 over a 1 (cycle 2) and the read of 0
right after a read of 1 (cycle 3). The second holds the mirror images and
runs all six cycles for the write of 1 (cycle 4) and the read of 1 (cycle 5).
The read after each write is taken on Q1 and the weak-cell reads on Q0.

For writing, the access device on the side being pulled down dominates: at
ss the worst point weakens it by 101 mV, strengthens its pull-up by 18 mV,
and weakens the other access device by 28 mV. For reading, the access device
and pull-down of the discharging side take almost all of it (110 mV and
11 mV at ss). These shifts are those of the weak bench at ss (run
sim_weak_ss of commit e27028d, lone cell on the schematic).

Results
-------

From ``signoff sim signoff/passram.toml weak`` at each corner on commit
e27028d (runs build/sim_weak_tt to sim_weak_fs, extracted slice in all four
bits, every other block schematic). The write figure of the lone cell is its
write trip voltage, and the read figure is its read current. The margin is
the time from the write-worst cell flipping to the wordline at 50 % falling,
for the write of 0 and the write of 1. The split is taken at SBL/SBLB when
SAE rises, for the read of 0 right after a read of 1 and the read of 1 right
after a read of 0.

======  =================  ===================  =================  ==================  ===============
Corner  write trip, V      write margin, ns     read current, uA   split, mV           wrong reads
        nominal / shifted  write 0 / write 1    nominal / shifted  read 0 / read 1     write / read
======  =================  ===================  =================  ==================  ===============
tt      0.373 / 0.274      0.757 / 0.694        61.7 / 50.2        179.4 / 178.8       0 / 0
ss      0.321 / 0.223      1.256 / 1.134        32.9 / 25.1        143.1 / 142.7       0 / 0
ff      0.437 / 0.340      0.504 / 0.465        100.9 / 86.2       210.9 / 210.3       0 / 0
sf      0.243 / 0.137      0.774 / 0.688        40.3 / 29.6        137.9 / 137.2       0 / 0
fs      0.411 / 0.312      1.081 / 0.997        47.7 / 38.5        166.0 / 165.3       0 / 0
======  =================  ===================  =================  ==================  ===============

The write-worst cell flips both ways before the wordline falls at every
corner, with the least time to spare at ff (0.465 ns). The read-worst cell's
split stays above the 100 mV row at every corner, lowest at sf (137.2 mV).
Against the CI run of commit ed50861, in which both cells sat in bit 0 and
each bench ran its own pair of macro runs, the rows moved by at most 3 ps
(weak_cell_write: 0.694, 1.137, 0.465, 0.690 and 0.997 ns then, at tt, ss,
ff, sf and fs) and 0.1 mV (weak_cell_split: 178.7, 142.8, 210.4, 137.3 and
165.2 mV then).

One corner now costs two macro runs instead of four. The side that stops
after cycle 3 took 214 to 242 CPU s and the whole sequence 257 to 293 CPU s
at tt, ff, sf and fs. At ss they took 527 and 606 CPU s, of which about 430 s
was the operating point, where gmin stepping fails and source stepping
finds it.
