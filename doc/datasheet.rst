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
schematic with the extracted slice where it uses the slice. Unless a figure
names another run, it comes from the CI run of commit ed50861 (``.ci/run``
on a clean clone, ``signoff run signoff/passram.toml``).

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

The datasheet column holds for input edges like the benches' (200 ohm and
10 fF from 50 ps edges). CE drives the access flop's master directly, and a
slower edge at CE needs more setup. With an sg13g2_buf_1 driving 30 fF on CE,
accesses after an idle cycle fail at ss with CE 150 ps ahead of CLK. This
was seen in scratch runs with kit cells driving the pins, which the project
does not keep and no bench repeats.

Clock
-----

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - sf
     - fs
     - Datasheet
     - Run and source
   * - clock to Q, ns (CLK at 50 % to Q within 10 % of its rail, worse of a read of 0 and of 1)
     - 1.025
     - 1.638
     - 0.677
     - 1.294
     - 1.320
     - 5.0
     - read_access of the CI run of commit ed50861, extracted slice
   * - clock high, ns
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - shortclock bench, CI run of commit ed50861, extracted slice. No
       wrong read (row short_clock_read_data)
   * - clock low, ns
     - 1.0
     - 1.0
     - 1.0
     - 1.0
     - 1.0
     - 1.0
     - shortlow bench (``make inputs``), extracted slice: runs shortlow_tt,
       shortlow_ss, shortlow_ff and shortlow_sf of commit ed50861 and run
       inputs_fs of commit b5306a0, whose netlists are the same. No wrong
       read (row short_low_read_data)
   * - clock period, ns
     - 8
     - 8
     - 8
     - 8
     - 8
     - 8
     - macro bench, 512 bits written and read back at 125 MHz, CI run of
       commit ed50861, extracted slice (row write_read)

The clock high and low times are those at which the access sequence was
run and read back without error; shorter times were not tried, so they are
the datasheet's minimum but not the circuit's limit. A clock high time
shorter than the access is allowed, because the replica, not the clock, ends
the wordline, and the input latches stay closed until the access and the
precharge hold have ended.

Supply current
--------------

The supply current is the average of VDD and VDDA together over sixteen
cycles of writes and reads alternating at 125 MHz (power bench, extracted
slice).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - sf
     - fs
     - Datasheet
   * - supply current at 125 MHz, mA
     - 0.228
     - 0.201
     - 0.259
     - 0.202
     - 0.210
     - 0.4 at tt
   * - array leakage at the corner's temperature, nA
     - 7.78
     - 31.0
     - 16.4
     - 1.02
     - 566
     - 

At tt the macro takes 2.19 pJ a cycle (the power bench's energy per cycle).
The array's standby leakage, its cells' supply and the bitline current
through the precharge devices, is 74.5 nA at ff and 27 C against the
specification's 200 nA (leakage bench, schematic array). The leakage bench
holds the array alone, so the standby current of the periphery on VDD
(decoders, control block, sense amplifiers and latches) has not been
simulated and is not given here.

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - column slice, drawn (16 cells, precharge, mux, sense amplifier, write driver)
     - 839.79 um2, 10.50 by 79.98 um
     - signoff's report of ``signoff/column_slice.toml``, SIGNOFF PASS in
       the CI run of commit ed50861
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
       area_um2 and the flow's 6_report.log (CI run of commit ed50861)

The bit cell tile is 5.60 by 1.96 um (11 um2). It is large for a 6T cell
because it is drawn with the kit's PCells under the ordinary logic rules, not
with a foundry bit cell's pushed rules.

Read margin and yield
---------------------

The error model (``passram/model.py``, bench ``model``) takes each cell
margin's mean and sigma from N-curve sweeps of the bit cell with one
mismatch term of one device moved by plus and minus its sigma (threshold,
mobility, width and length; first-order variance and second-order mean),
the sense amplifier's offset sigma from its own devices' sensitivities, and
the split at SBL/SBLB against time from the front end's wordline and
select waveforms on the extracted slice. The mismatch run is the ncurve
bench's 30 Monte Carlo samples of the same cell. Figures of the CI run of
commit ed50861; the cell and the sense amplifier are on their schematics, the
split on the extracted slice.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - SVNM mean - 4 sigma, model (V)
     - 0.358
     - 0.307
     - 0.401
     - 0.402
     - 0.174
   * - SVNM mean - 4 sigma, mismatch run, 30 samples (V)
     - 0.351
     - 0.299
     - 0.394
     - 0.401
     - 0.186
   * - SVNM sigma, model, all terms / threshold only (mV)
     - 27.3 / 26.1
     - 26.7 / 25.9
     - 28.1 / 26.3
     - 15.6 / 14.5
     - 53.2 / 51.2
   * - SVNM sigma, mismatch run (mV)
     - 29.8
     - 29.6
     - 30.2
     - 16.4
     - 51.4
   * - WTV mean - 4 sigma, model (V)
     - 0.521
     - 0.476
     - 0.564
     - 0.472
     - 0.373
   * - WTV mean - 4 sigma, mismatch run (V)
     - 0.510
     - 0.463
     - 0.556
     - 0.463
     - 0.380
   * - SPNM mean, model / mismatch run (uA)
     - 33.9 / 34.2
     - 16.6 / 16.8
     - 55.6 / 56.0
     - 28.2 / 28.4
     - 14.8 / 15.1
   * - sense amplifier offset sigma, model (mV)
     - 7.96
     - 7.86
     - 8.16
     - 7.66
     - 8.67
   * - split at SAE, model (mV)
     - 217.0
     - 183.6
     - 244.9
     - 183.1
     - 201.2
   * - read failure of the 256-bit array at the replica's SAE
     - 4.0e-52
     - 2.5e-35
     - 9.0e-73
     - 3.0e-31
     - 7.0e-45
   * - wordline to SAE: replica / array failure 1e-9 (ns)
     - 0.207 / 0.064
     - 0.330 / 0.114
     - 0.137 / 0.038
     - 0.259 / 0.086
     - 0.263 / 0.086

The sigma of a 30-sample run is known only to about 13 % (one standard
error). The model's SVNM sigma is 3 to 10 % from it and its WTV sigma 5
to 13 %, below it at every corner but fs. The gaps, model less mismatch
run, are printed by signoff as goals with no bound: SVNM mean -2.2 to -4.2
mV, SVNM sigma -3.0 to +1.8 mV, WTV mean +1.2 to +3.1 mV and WTV sigma -2.9
to +2.3 mV over the five corners.

Yield estimate for the 256-bit array, from the model: a read fails with a
probability of at most 3e-31 at the replica's SAE time (sf), which comes
2.9 to 3.6 times later than the time at which the array's failure reaches
1e-9. The smallest margin in sigmas is the read stability at fs, where the
SVNM mean is 7.3 sigma above zero: 256 Phi(-7.28) = 4e-11 of arrays would
have a cell that flips on a read, and the write margin at fs is 11.7 sigma
(1e-29). So the model's estimate of the array's yield is above 1 - 1e-10 at
every corner. These tail figures extrapolate a Gaussian whose sigma comes
from sensitivities at plus and minus one sigma, and the mismatch run checks
them only to 30 samples, about 2 sigma; they are not importance-sampled.

Plots
-----

The plots are drawn by ``doc/plot_datasheet.py`` from the run folders that
``signoff run signoff/passram.toml`` leaves under ``build/signoff/passram``,
and the slice's picture by ``layout/plot_slice.py``. The plots here come from
the CI run of commit ed50861. The read-failure plot is the model's at tt,
with probabilities below 1e-30 drawn on the axis.

.. image:: datasheet_ncurve.png

.. image:: datasheet_access.png

.. image:: datasheet_pfail.png

.. image:: slice_layout.png
