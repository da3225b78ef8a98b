Drawn column slice
==================

The column slice (``netlist/slice.sp``) is column 0 of a bit with the bit's
periphery: 16 bit cells, the bitline precharge, the column mux, the SBL/SBLB
precharge, the sense amplifier and the write driver. ``layout/column_slice.py``
draws it with klayout.db and the kit's PCells into ``build/layout/slice.gds``
(``make layout``), and ``signoff/column_slice.toml`` runs DRC, LVS, the
capacitance extraction and the slice's benches on it. Every whole-macro bench
simulates the extracted slice as column 0 of each bit, and the other three
columns from the schematic. ``make slice-plot`` draws ``doc/slice_layout.png``.

The array is a column of 16 tiles, 5.60 by 1.96 um and every second one
mirrored, with tie rows below row 0, between rows 7 and 8 and above row 15.
The periphery hangs below it, two column pitches wide, with VSS and VDD on
Metal3 spines down both sides.

Sense amplifier
---------------

The right half of the sense amplifier is the mirror image of the left about
the column's centre line, devices and wires alike. SBL and SBLB float from the
moment SAE rises, because the read mux opens with SAE, and every node that
swings during the decision (XL, XR, TAIL, OUT, OUTB, SAE) couples into them
through the wiring. A difference of a few aF between the two sides is enough
for a millivolt of offset, so each of SBL, SBLB, XL and XR must see the same
neighbours as its partner. SAE runs up the centre line on Metal3 from a
contact between the tail's two fingers. OUT and OUTB cannot both be mirror
images, since each crosses to the other half: OUT runs on Metal2 0.5 um below
OUTB, over the same 3.25 um. The first drawing had translated halves and gave
4.6 mV at sf (doc/failures/slice_sense_offset.rst).

The dummy gates at both ends of the NMOS pairs (the cross-coupled NMOS and the
input pair) are tied to VSS, each by a poly contact on its outer side and a
Metal1 wire out to the VSS spine. The sense amplifier has no PMOS dummies. The
dummies cross no active, so LVS sees no device in them and the schematic is
unchanged.

Offset search
~~~~~~~~~~~~~

``benches/slice_offset.sp`` finds the drawn amplifier's systematic offset on
the extracted slice at nominal, with no mismatch. The split arrives as in a
read of column 1: the slice's own column is deselected, and column 1's
bitlines are ideal sources behind that column's 0.6 um read mux PMOS, which
opens as SAE rises, so the amplifier decides on the charge held on SBL and
SBLB. Columns 2 and 3's muxes and the wire estimate load SBL and SBLB as in
the macro, and the output latch loads OUT and OUTB. The search
(``benches/offset_search.sp``) checks that -50 mV and +50 mV give opposite,
complete decisions, then bisects the applied split 16 times. The offset is
the applied split at which the decision flips, positive where SBL must stand
above SBLB. A run takes about a CPU minute. ``tests/test_offset_search.py``
runs the same search on an ideal comparator of known offset.

A DC source in series with SBL (parameter ``plant``, 0 in the row's run)
checks the search on the drawn amplifier. Planted offsets of +5 and -5 mV
move the result by -5.03 and +5.03 mV from the nominal 0.33 mV at tt (runs
sim_off_m1_plant5 and sim_off_m1_plant-5, ``signoff sim
signoff/column_slice.toml slice_offset --corner tt --at plant=5``, extracted
slice, drawing of commit e7f1a69).

========  ===============  ==============  ====================  ====================
Corner    offset, first    offset, mirror  slice bench split,    slice bench split,
          drawing, mV      image, mV       first drawing, mV     mirror image, mV
========  ===============  ==============  ====================  ====================
tt        1.74             0.33            127.2                 123.2
ss        2.07             0.34            48.1                  45.1
ff        0.47             0.29            239.2                 234.0
sf        4.56             0.31            81.8                  78.7
fs        -0.29            0.34            81.7                  78.7
========  ===============  ==============  ====================  ====================

The figures are from the extracted slice. The first drawing is that of commit
169ce0f: offsets from ``signoff sim signoff/column_slice.toml slice_offset``,
one corner at a time (runs sim_off_tt to sim_off_fs), splits from its
``signoff run`` (run slice_base). The mirror image's figures are from
``signoff run signoff/column_slice.toml`` on commit e7f1a69 (SIGNOFF PASS),
which the single-corner runs sim_off_m1_tt to sim_off_m1_fs matched to every
digit. The schematic slice gives -0.51 mV at tt (run sim_off_tt_sch), which
comes from the output latch's unequal loads on OUT and OUTB. Row
slice_sense_offset holds the magnitude to 2 mV at every corner.

The mirror image costs the slice bench's read 3 to 5 mV of split at SAE (row
slice_read_split, printed, every read right): SBLB now carries 0.27 fF more
wiring than before and SBL 0.07 fF more, 3.84 fF each, where the first drawing
left SBLB with 0.2 fF less than SBL.

In the access bench at tt the mirror image gives 1.0208 ns (read of 0
0.971 ns), a split of 214.9 mV on the read of 0 and 222.0 mV on the read of
1, and a bitline swing of 918 mV (4.24 times the smaller split), against
1.0245 ns, 220.3 and 219.8 mV and 920 mV with the first drawing; at -40 C and
1.08 V the splits are 197.6 and 204.0 mV against 202.4 and 202.5 mV (runs
sim_access_final_tt on commit 0194521 and sim_access_e3_tt on commit 48ad497,
``signoff sim signoff/passram.toml access --corner tt``, extracted slice in
column 0, new junctions in both). SBL and SBLB now load alike, and the two
reads differ by 7 mV. The likely cause is in the bitline precharge row, where
PCH_N couples 0.130 fF into BL and 0.058 fF into BLB and so lifts BL more as
precharge ends; no run has tested this yet.

Bit cell junctions
------------------

The kit's PCells widen the 0.15 um devices of the cell to 0.3 um at their
contacts, and each contact on a row boundary is shared with the mirrored
neighbour, so the drawn junctions are larger than a bare estimate. The
schematic bit cell (``netlist/bitcell.sp``) takes the drawn tile's areas and
perimeters as Magic's extraction assigns them: a region shared by two gates
gives each half its area and half its whole perimeter. The bitline side of the
access devices is the mean over the column, because rows 0, 7, 8 and 15 stand
beside a tie row and have their bitline contact alone. ``layout/junctions.py``
measures the drawn slice, and ``tests/test_junctions.py`` fails when
``netlist/bitcell.sp`` drifts from it.

==========  ===============  ===============  =====================
Device      drain, um2 / um  source, um2/um   earlier, both sides
==========  ===============  ===============  =====================
pull-up     0.1005 / 1.34    0.0555 / 0.74    0.051 / 0.98
pull-down   0.153 / 1.58     0.0855 / 0.83    0.0855 / 1.28
access      0.06675 / 0.89   0.1005 / 1.34    0.0285 / 0.68
==========  ===============  ===============  =====================

The access device's drain is on the bitline, the other drains on the storage
node. With these junctions in the three schematic columns, the access bench at
tt gives 1.0245 ns, a split of 219.8 to 220.3 mV and a bitline swing of
920 mV (4.18 times the split), against 1.025 ns, 219.9 to 220.3 mV and 919 mV
in the CI run of commit ed50861 (run sim_access_e3_tt, ``signoff sim signoff/passram.toml access
--corner tt``, commit 48ad497, extracted slice in column 0). The access bench reads
row 15 of column 0, the drawn slice, so these figures show only that nothing
else moved. Reads of columns 1 to 3, in the macro bench, now see bitlines
loaded as column 0's are.
