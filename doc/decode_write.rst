Address and write path
======================

The address path turns the latched address into one wordline and one column
select, and the write path pulls one bitline of the selected column low. All
gates are static CMOS of our own, and every figure below comes from the
schematic in the block testbenches ``benches/blocks/wordline.sp`` and
``benches/blocks/write.sp``, run with ``signoff sim`` at the corner named.

Row decoding
------------

The predecoder splits A[5:2] into two 2-to-4 groups. A[3:2] are decoded by a
NOR of the true or complement bits, which settles before the clock edge. Each
PA line is then a two-high NAND of that decode with WLEN, followed by a wide
buffer, so only two gates lie between WLEN and PA. PB needs no enable and is
the NOR decode of A[5:4] on its own. Each row driver is a NAND2 of one PA and
one PB line and a wordline NOR of the NAND's output (SEL_N) and WLOFF, with PA
on the NMOS next to the output because it arrives last.

The NAND2 NMOS are 3 um against 1 um PMOS, so the rising wordline is favoured.
This costs fall time through WLEN, so a read does not wait for it: WLOFF,
raised by RDONE on reads, turns the NOR's series PMOS off and its own NMOS on
in every row driver at once. Writes end through WLEN as before, which keeps
the write extension.

=================  ===================================  ==========================
Device             Size (um)                            Load
=================  ===================================  ==========================
PA NAND NMOS       2 + 2 (stack), PMOS 1.5 (WLEN)       PA buffer
PA buffer          P 7, N 3                             four row NANDs, 8 fF wire
PB NOR             P 1.5 + 1.5 (stack), N 0.5           four row NANDs, 8 fF wire
row NAND2          N 3 + 3 (stack), P 1 each            wordline inverter
wordline NOR       P 8 + 8 (stack), N 2 + 2             16 cells and 10 fF wire
=================  ===================================  ==========================

WLEN carries four NAND inputs (2 um NMOS and 1.5 um PMOS each, plus the
0.3 um decode PMOS), about 15 um of gate. The testbench drives WLEN from a
P 3 um, N 1.5 um inverter, and the control must drive it at least as hard for
the figures below to hold.

Column decoding
---------------

A[1:0] are decoded by NOR gates in the same way. RSEL_N[c] is a NAND2 of RDEN
and the decode, driving the select line directly. Its RDEN PMOS is 2 um so that
RSEL_N rises quickly when the mux must close at SAE. WSEL[c] is a NAND2 of
WREN and the decode followed by a P 6 um, N 2.5 um buffer. The wide PMOS is
needed to hold WSEL up while the bitlines fall, as described in
``doc/failures/write_select_droop.rst``.

Write driver and mux
--------------------

The write driver has one tail NMOS (10 um) gated by WPULSE and two 8 um data
NMOS, gated by D on WBLB and by its complement on WBL. The hold PMOS (0.3 um)
are gated by WPULSE itself, so they are off during the pulse and never fight
the pull-down. The colmux write NMOS are 5 um. A stiffer data inverter
(P 3 um) keeps DB from drooping when the tail falls.

The testbench drives WPULSE from a P 6 um, N 3 um inverter into four write
drivers (about 42 um of gate) and 10 fF of wire. With a weaker driver the
bitline figure grows by roughly half the added WPULSE rise time.

Testbenches
-----------

``wordline.sp`` drives WLEN from an inverter with 50 ps input edges and the
address from latch-sized inverters (N 0.3 um, P 0.5 um), selects row 0, and
loads PA0 with all four of its row drivers. Wordline 0 carries 16 bit cells
with precharged bitlines and a 10 fF wire estimate. The other wordlines are
20 fF capacitors.

``write.sp`` contains the column decoder, one write driver with its four
column muxes, 16 bit cells with precharge and a 20 fF bitline wire estimate on
each side, and a row driver on the selected wordline with the rest of the row.
The other three bits are present as write drivers and muxes on WPULSE and the
select lines. WSEL is high before WPULSE rises. The cell under test holds 1 and
is written with D = 0. The bench fails if any measure is missing or if the cell
is not at 0 at the end.

Results
-------

All figures are from the schematic with the earlier row driver (a plain
wordline inverter, P 4 um and N 2 um, before WLOFF) and have not been run
again on the NOR; the access bench's figures in the README are the current
ones. Each corner is one run of
``signoff sim CONFIG BENCH --corner C`` with a scratch configuration that lists
the leaf cells and the tt, ss and sf corners of ``signoff/passram.limits.toml``.
The bit cell was the provisional one in ``netlist/bitcell.sp`` (PD 0.45 um,
PG and PU 0.15 um), so the write figures must be run again when it changes.

=============================  =====  =====  =====  ==========
Figure (ps)                    tt     ss     sf     Budget
=============================  =====  =====  =====  ==========
PA to WL rising, 50 %          62.6   98.8   78.1   120 at ss
WLEN to WL rising              148.5  233.8  187.3
WLEN to WL falling             246.0  383.4  298.3
WLEN to PA rising              85.9   135.0  109.2
WL rise time, 10 to 90 %       42.9   65.5   44.2
WL fall time, 90 to 10 %       55.5   86.9   65.5
RDEN to RSEL_N falling         76.7   120.5  103.1
RDEN to RSEL_N rising          73.7   116.7  87.0
WREN to WSEL rising            112.2  176.6  138.6
WREN to WSEL falling           175.8  273.3  216.9
WPULSE to bitline at 100 mV    114.1  179.6  149.4  150 at sf
WPULSE to cell flipped         153.3  250.4  213.3
cell flipped to WL falling     478.5  428.9  449.1
=============================  =====  =====  =====  ==========

The wordline budget is met at ss with 21 ps to spare. The unselected
wordline on the same PA line stays below 2 mV.

The bitline budget is met at sf with no margin (149.4 ps against 150 ps), and
at ss the bitline takes 180 ps. The budget is stated at sf, but ss is the
slower corner for this path, so the write window must allow for it. "Cell
flipped" is the later of Q falling and QB rising through half the supply. The
last row only shows that the cell has flipped well before the wordline falls
in this testbench, where the wordline is held for about 600 ps. The real
window is set by the control.

Open points
-----------

The following were not done in this first cut:

- No cell weakened in write by mismatch has been simulated. The flip times
  above are for a nominal cell only.
- The bitline total of 25 fF has not been measured. The 20 fF wire estimate
  plus the junctions on the bitline (mostly the 5 um mux drain) is somewhat
  above 25 fF by hand estimate, which makes the bitline figure slightly
  pessimistic.
- The ff and fs corners and the address-to-PB setup time have not been run.
