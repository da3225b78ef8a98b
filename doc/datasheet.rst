passram datasheet
=================

passram is a synchronous single-port SRAM of 64 words by 4 bits for IHP SG13G2,
built from sg13_lv MOS. A read or write is sampled on the rising edge of CLK
and timed inside the macro by a replica bitline, so the clock only has to
meet the high and low times below. The array has its own supply pin (VDDA)
beside the periphery's (VDD); both are tied to the same 1.2 V rail in the
chip.

Every figure names the run that produced it and its source: "extracted
slice" means the whole macro on its schematic with the drawn column slice
simulated from its extracted netlist (capacitance only) in all four bits,
"schematic" means no extracted layout in the run, and "model" means the
error model (``passram/model.py``), which itself simulates blocks on the
schematic with the extracted slice where it uses the slice. @@RUN@@

Pins
----

========  =========  ==============================================================
Pin       Direction  Function
========  =========  ==============================================================
CLK       input      clock; an access starts on its rising edge
CE        input      chip enable, active high; low leaves the macro idle
WE        input      write enable, active high; a read when CE is high and WE low
A[5:0]    input      word address
D[3:0]    input      write data
Q[3:0]    output     read data, held until the next read; undefined until the first read after power-up
VDD       supply     periphery, 1.08 to 1.32 V
VDDA      supply     bit cells and replica cells, same voltage as VDD
VSS       supply     ground
========  =========  ==============================================================

Operation
---------

======  ======  ===========================================================
CE      WE      Operation at the rising edge of CLK
======  ======  ===========================================================
0       x       none; the macro draws only leakage
1       0       read of word A; Q changes to the word's data
1       1       write of D into word A; Q keeps the last read data
======  ======  ===========================================================

The inputs pass through latches that are transparent while CLK is low and the
previous access has finished, and close on the rising edge. The macro needs
no reset. A read on the first cycle after power-up is valid (powerup bench).

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Shown by
   * - Supply VDD = VDDA
     - 1.08 to 1.32 V
     - the five signoff corners (tt 1.2 V 27 C, ss 1.08 V 125 C, ff 1.32 V
       -40 C, sf 1.08 V -40 C, fs 1.08 V 125 C) and the crossings of
       doc/crossings.rst
   * - Junction temperature
     - -40 to 125 C
     - the same
   * - Clock frequency
     - up to 125 MHz
     - macro bench, checkerboard and its inverse over all 64 words at
       every corner

Timing
------

Setup and hold are measured on the control block with its decoders, row
drivers, dummy row and replica column, the inputs driven through 200 ohm and
10 fF with 50 ps edges as in every macro bench (``benches/inputs.sp``). Each
figure is the smallest time, from the clock's 50% point to the input's, at
which the new value is still captured, the worse of a rising and a falling
input, found by bisection to 5.9 ps. A negative setup means that the input
may still move shortly after the edge. A0 and D0 stand for their buses,
whose latches are copies, so A, D and WE share one figure. The tt, ss, ff and sf
columns come from ``make inputs`` on the netlists of commit a312247
(schematic), before the read-mux change of commit 4178598, which does not
touch the input latches or the access flop; the fs column comes from the
same bench on commit b5306a0 (run inputs_fs, schematic), whose A, D and WE
figures equal those of the fs run of commit a312247, which gave no CE
figure.

.. list-table::
   :header-rows: 1

   * - Parameter (ps)
     - tt
     - ss
     - ff
     - sf
     - fs
     - Datasheet
   * - setup of A, D and WE
     - -19.5
     - -31.3
     - -13.7
     - -7.8
     - -25.4
     - 100
   * - hold of A, D and WE
     - 33.2
     - 68.4
     - 27.3
     - 50.8
     - 33.2
     - 100
   * - setup of CE
     - 62.5
     - 91.8
     - 44.9
     - 74.2
     - 74.2
     - 150
   * - hold of CE
     - -7.8
     - -13.7
     - -7.8
     - -13.7
     - -13.7
     - 100

The datasheet column adds margin for the clock and input drivers of the
chip, which the benches model only as 200 ohm and 10 fF.

@@CLOCK@@

Supply current
--------------

@@CURRENT@@

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - column slice, drawn (16 cells, precharge, mux, sense amplifier, write driver)
     - 839.79 um2, 10.50 by 79.98 um
     - signoff's report of ``signoff/column_slice.toml`` (@@RUNSLICE@@)
   * - whole macro
     - about 9,000 um2 (0.009 mm2)
     - estimate, not drawn: four bits of four columns at the cell pitch of
       5.60 um, each 22.4 by 80 um with its periphery under it (7,170 um2),
       plus the replica column, the row drivers, the control block and the
       decoders (about 1,800 um2 at the drawn slice's device density)
   * - March C- self-test controller
     - 6,026 um2 of standard cells after routing (5,483 um2 at floorplan),
       in a core of 12,312.5 um2 (49% utilized)
     - the stock OpenROAD flow with CORE_UTILIZATION 40; the flow bench's
       area_um2 and the flow's 6_report.log (@@RUNFLOW@@)

The bit cell tile is 5.60 by 1.96 um (11 um2). It is large for a 6T cell
because it is drawn with the kit's PCells under the ordinary logic rules, not
with a foundry bit cell's pushed rules.

Read margin and yield
---------------------

@@YIELD@@

Plots
-----

The plots are drawn by ``doc/plot_datasheet.py`` from the run folders that
``signoff run signoff/passram.toml`` leaves under ``build/signoff/passram``,
and the slice's picture by ``layout/plot_slice.py``.

.. image:: datasheet_ncurve.png

.. image:: datasheet_access.png

.. image:: datasheet_pfail.png

.. image:: slice_layout.png
