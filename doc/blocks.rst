Blocks and ports
================

Every block is one hand-written subcircuit in ``netlist/NAME.sp``. Devices are
the kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos`` with ``as``, ``ad``, ``ps`` and
``pd`` given on every instance. NMOS bodies go to VSS, PMOS bodies to the
block's own supply (VDDA in the array and replica cells, VDD elsewhere).

All controls are active high unless their name ends in ``_N``.

Leaf blocks
-----------

=================  ==========================================================  ================================================
Block              Ports, in order                                             Function
=================  ==========================================================  ================================================
bitcell            BL BLB WL VDDA VSS                                          6T cell; inner node Q on the BL side, QB on the BLB side. A stored 1 is Q high.
replica_cell       RBL RBLB WL VDDA VSS                                        bitcell devices, with Q tied to VSS so that the cell pulls RBL low whenever WL is high
precharge          BL BLB PCH_N VDD                                            two PMOS to VDD and one equalizer, on while PCH_N is low
colmux             BL BLB SBL SBLB WBL WBLB RSEL_N WSEL VDD VSS                read PMOS pair BL to SBL (on while RSEL_N is low), write NMOS pair BL to WBL (on while WSEL is high)
sense_amp          SBL SBLB SAE OUT OUTB VDD VSS                               StrongARM latch. SAE low resets OUT and OUTB high. On SAE rising, OUTB falls if SBL is above SBLB, else OUT falls.
output_latch       OUT OUTB Q DONE VDD VSS                                     set-reset latch on the sense outputs. OUTB low sets Q to 1, OUT low sets Q to 0, both high holds. DONE is high once either output is low. Q drives the pin load.
write_driver       WBL WBLB D WPULSE VDD VSS                                   while WPULSE is high, D = 1 pulls WBLB to VSS and D = 0 pulls WBL to VSS. While WPULSE is low, weak PMOS hold WBL and WBLB at VDD.
replica            RWL RBL RDONE PCH_N VDD VDDA VSS                            16 replica cells on RBL, k of them on RWL and the rest with WL at VSS, a dummy read PMOS and a dummy sense input on RBL, RBL precharge, and the detect inverter (RDONE high once RBL has fallen)
dummy_row          WLEN RWL VDD VSS                                            copies of the PA gate and the row driver with their select inputs tied on, driving RWL with the gate load of a real wordline
predecoder         A2 A3 A4 A5 WLEN PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS    PA[i] = WLEN and (A[3:2] = i), PB[j] = (A[5:4] = j)
row_driver         PA PB WLOFF WL VDD VSS                                      NAND2 and a wordline NOR of SEL_N and WLOFF
column_decoder     A0 A1 RDEN WREN RSEL_N0 .. RSEL_N3 WSEL0 .. WSEL3 VDD VSS   RSEL_N[c] low while RDEN and (A[1:0] = c), WSEL[c] high while WREN and (A[1:0] = c)
control            see netlist/control.sp                                      access flop, input latches, WLEN, PCH_N, SAE, WLOFF, RDEN, WREN, WPULSE and the sense-done gate
slice              BL BLB SBL SBLB WBL WBLB OUT OUTB WL0 .. WL15 PCH_N RSEL_N    the drawn column slice: 16 bit cells, bitline precharge, column mux, SBL/SBLB precharge, sense amplifier and write driver
                   WSEL SAE D WPULSE VDD VDDA VSS
=================  ==========================================================  ================================================

The slice is a leaf of its own because it is drawn (``layout/column_slice.py``,
configuration ``signoff/column_slice.toml``). Every whole-macro bench simulates
it from its extracted layout in all four bits.

Read polarity
-------------

A cell that stores 1 keeps BL high and discharges BLB on a read, so SBL ends
above SBLB, OUTB falls and Q is set to 1. A write of D = 1 pulls WBLB and with
it BLB low, which leaves Q high in the cell.

Levels above the leaves
-----------------------

The levels above are written by ``netlist/levels.py`` and included by the
benches. Estimated wire loads are capacitors in these files, each marked as a
wire estimate. The slice's own wiring comes from its extraction, so the levels
leave out the estimates that it replaces: column 0's bitlines, the slice's
share of SBL/SBLB and WBL/WBLB (its 10.5 um width against the 22.4 um of a
bit's four column pitches), four of the 17 columns of each wordline, and the
same share of the control lines.

=======  ==============================================================================
Level    Contents
=======  ==============================================================================
column   16 bit cells, their precharge and their column mux (columns 1 to 3 of each bit)
bit      the slice, three more columns, the output latch and the bit's wire estimates
array    four bits, the replica column and the wordline wire estimates
macro    control, predecoder, 16 row drivers, column decoder, dummy row and the array
=======  ==============================================================================
