# passram

passram is a 64-word by 4-bit single-port 6T SRAM hard macro for IHP SG13G2,
built from sg13_lv MOS at 1.2 V. It is the scratch memory of an automotive
sensor-interface chip and works from 1.08 to 1.32 V and from -40 to 125 C.
A read or write starts on the rising clock edge and is timed inside the macro
by a replica bitline. Every block is a hand-written SPICE subcircuit, and the
whole macro is simulated on transistors in ngspice. One column slice (16 cells,
precharge, mux, sense amplifier and write driver) is drawn with the kit's
PCells, and every whole-macro bench simulates its extracted netlist in all
four bits.

```
            A[5:0] D[3:0] WE CE CLK
                      |
          +-----------v------------+        +----------------------------+
          | control                |  WLEN  | predecoder (PA from A[3:2],|
          | input latches, access  |------->| PB from A[5:4])            |
          | flop, PCH_N SAE RDEN   |        +-------------+--------------+
          | WREN WPULSE WLOFF,     |  WLOFF               | PA[3:0] PB[3:0]
          | done gate              |------->+-------------v--------------+
          +---+----------------^---+        | 16 row drivers  -> WL[15:0]|
              |    RDONE  RWL  |            +-------------+--------------+
              |       +--------+-------+                  |
              |       | dummy row  RWL |     +------------v--------------------+
              |       | replica column |     | array 16 x 16 bit cells         |
              |       | (17th, RBL)    |     | precharge + equalize per pair   |
              |       +----------------+     | column 0 of each bit drawn      |
              |                              +------------+--------------------+
              |                                           | BL/BLB x 16
              |  RSEL_N[3:0] WSEL[3:0]      +-------------v--------------------+
              +---------------------------->| 4:1 column mux per bit          |
                (column decoder, A[1:0])    | sense amp, write driver, latch  |
                                            +-------------+--------------------+
                                                          |
                                                       Q[3:0]
```

## Results

The figures come from `signoff run` inside `.ci/run` on a clean clone of
commit ed50861 (CI run of commit ed50861), except where a row names another
run. "Extracted slice" means that the drawn column slice is simulated from
its extracted netlist (capacitance only) as column 0 of all four bits, with
every other block on its schematic and estimated wire loads; "schematic"
means no extracted layout in the run; "extracted slice alone" is the slice's
own configuration, `signoff/column_slice.toml`; "model" is the error model
(`passram/model.py`), which simulates blocks on their schematics and the
split on the extracted slice. Access time is from CLK at 50% to Q within 10%
of its rail, the worse of a read of 0 and a read of 1. Rows marked "own" are
the project's own rows; the others are the specification's locked rows.

Corners (from the locked limits): tt 1.2 V 27 C; ss 1.08 V 125 C; ff 1.32 V
-40 C; sf 1.08 V -40 C; fs 1.08 V 125 C.

| Row | Limit | Source | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| write_read: bit errors / bits checked, checkerboard and inverse, 64 words at 125 MHz | 0 errors, 512 bits | extracted slice | 0 / 512 | 0 / 512 | 0 / 512 | 0 / 512 | 0 / 512 |
| read_access, CLK to Q, ns (read_access_stretch at tt) | 5.0 (2.5 at tt) | extracted slice | 1.025 | 1.638 | 0.677 | 1.294 | 1.320 |
| SVNM mean - 4 sigma, 30 samples, V | at least 0.12 | schematic | 0.351 | 0.299 | 0.394 | 0.401 | 0.186 |
| WTV mean - 4 sigma, 30 samples, V | at least 0.12 | schematic | 0.510 | 0.463 | 0.556 | 0.463 | 0.380 |
| sense_offset_sigma, 30 samples, mV | 15 | schematic | 6.43 | 6.43 | 6.59 | 6.02 | 7.51 |
| supply_current, read and write alternating at 125 MHz, mA (supply_current_corners, printed, at the other corners) | 0.4 at tt | extracted slice | 0.228 | 0.201 | 0.259 | 0.202 | 0.210 |
| standby_leakage, array, nA | 200 at ff, 27 C | schematic | - | - | 74.5 at 27 C | - | - |
| array leakage at the corner's own temperature, nA (own, printed) | printed | schematic | 7.78 | 31.0 | 16.4 | 1.02 | 566 |
| model_access_agreement, model against the access run, % | 10 | model, extracted slice | 1.04 | 1.29 | 0.80 | 1.41 | 0.97 |
| model_offset_sigma, sense amplifier offset from its devices' sensitivities, mV (own) | 15 | model | 7.96 | 7.86 | 8.16 | 7.66 | 8.67 |
| model_split_agreement, split at SAE, model against the access run, % (own, printed) | printed | model, extracted slice | 1.33 | 1.49 | 0.92 | 1.81 | 1.26 |
| model_access, ns (own, printed) | printed | model | 1.014 | 1.617 | 0.672 | 1.275 | 1.307 |
| model SVNM mean / sigma, V / mV (printed) | printed | model | 0.467 / 27.3 | 0.414 / 26.7 | 0.513 / 28.1 | 0.464 / 15.6 | 0.387 / 53.2 |
| model WTV mean / sigma, V / mV (printed) | printed | model | 0.615 / 23.6 | 0.567 / 22.7 | 0.662 / 24.5 | 0.522 / 12.4 | 0.567 / 48.4 |
| model_array_failure_at_sae, 256 bits at the replica's SAE (own, printed) | printed | model | 4.0e-52 | 2.5e-35 | 9.0e-73 | 3.0e-31 | 7.0e-45 |
| model_sae_time_for_1e9, WL15 to SAE for an array failure of 1e-9, ns (own, printed) | printed | model | 0.064 | 0.114 | 0.038 | 0.086 | 0.086 |
| access_read_data, wrong reads (own) | 0 | extracted slice | 0 | 0 | 0 | 0 | 0 |
| powerup_flop_clear, ACCESS 2.5 ns after a ramp with the flop set, V (own) | 0.1 | extracted slice | 1.3e-04 | -8.4e-06 | 4.0e-05 | 2.9e-03 (gear, see below) | 2.2e-04 |
| powerup_read_data, supplies from 0 V (own) | 0 | extracted slice | 0 | 0 | 0 | 0 (gear, see below) | 0 |
| read_split_nominal_min, SBL/SBLB at SAE, mV (own) | at least 100 | extracted slice | 219.9 | 186.4 | 247.2 | 186.5 | 203.8 |
| read_split_nominal_max, mV (own) | at most 300 | extracted slice | 220.3 | 186.8 | 247.6 | 186.6 | 204.2 |
| read_split_cold_min / max at -40 C and 1.08 V, mV (own) | 100 / 300 | extracted slice | - | 192.3 / 192.4 | - | - | 215.0 / 215.4 |
| read_bitline_swing, bitline swing at wordline fall over the split (own, pending) | at most 2.5 | extracted slice | 4.18 | 4.05 | 4.14 | 4.03 | 4.24 |
| bitline swing at wordline fall, mV (own, printed) | printed | extracted slice | 919 | 756 | 1025 | 752 | 864 |
| sense_before_precharge, ps (own) | at least 0 | extracted slice | 775 | 1206 | 513 | 951 | 982 |
| write_before_wordline_off, ns (own) | at least 0.1 | extracted slice | 0.719 | 1.189 | 0.477 | 0.755 | 1.026 |
| short_clock_read_data, 0.5 ns clock high (own) | 0 | extracted slice | 0 | 0 | 0 | 0 | 0 |
| weak_cell_write, 4 sigma write-worst cell flipped before the wordline falls, ns (own) | at least 0 | extracted slice | 0.694 | 1.137 | 0.465 | 0.690 | 0.997 |
| weak_cell_write_data, wrong reads (own) | 0 | extracted slice | 0 | 0 | 0 | 0 | 0 |
| weak_cell_split, 4 sigma read-worst cell after the opposite value, mV (own) | at least 100 | extracted slice | 178.7 | 142.8 | 210.4 | 137.3 | 165.2 |
| weak_cell_read_data (own) | 0 | extracted slice | 0 | 0 | 0 | 0 | 0 |
| slice_read_data, row 15 against 15 opposing rows, wrong reads (own) | 0 | extracted slice alone | 0 | 0 | 0 | 0 | 0 |
| slice bench split at SAE, fixed wordline to SAE, mV (own, printed) | printed | extracted slice alone | 127.2 | 48.1 | 239.2 | 81.8 | 81.7 |

The model's gaps to the mismatch run, model less the 30 samples, are printed
as goals with no bound: SVNM mean -2.2 to -4.2 mV and sigma -3.0 to +1.8 mV,
WTV mean +1.2 to +3.1 mV and sigma -2.9 to +2.3 mV over the five corners
(svnm_mean_gap_tt and the rest).

The self-test and its flow have no corner of their own (the flow times its
slow and fast Liberty corners with a 5% derate):

| Row | Limit | Result |
|---|---|---|
| selftest_failures, tests of the cocotb bench that failed | 0 | 0 |
| selftest_tests, tests run | at least 1 | 59 |
| selftest_reset_unknown, unknown output bits after reset | 0 | 0 |
| selftest_listed_misses (own) | 0 | 0 |
| selftest_read_failure_flagged, runs with random read failures that the controller flagged (own) | at least 1 | 7 of 10 (5 of 5 at 1e-3 a bit, 2 of 5 at 1e-4) |
| selftest_route, route violations | 0 | 0 |
| selftest_antenna, antenna violations (own) | 0 | 0 |
| selftest_setup_slow / selftest_hold_slow, ns | at least 0 | 0.853 / 0.265 |
| selftest_setup_fast / selftest_hold_fast, ns | at least 0 | 1.989 / 0.084 |

The March C- controller takes 6,026 um2 of standard cells after routing, in a
core of 12,312.5 um2 (the flow's 6_report.log and its area_um2).

The drawn slice passes the kit's DRC with no error and matches its schematic
in LVS (SIGNOFF PASS of `signoff/column_slice.toml`); it is 10.50 by 79.98 um,
839.79 um2 as signoff reports it, with 114.6 fF of wiring. The own rule
measurement gives an LU.b distance of 8.345 um (at most 20), no wide-line
space violation, and a margin of 0.06 um (rows lu_b_distance, wide_space,
wide_space_margin). All four planted faults are caught in the CI run of commit ed50861: a
missing Via1 on cell 15's BL contact fails the slice's LVS; swapped
output-latch inputs fail access_read_data at every corner, where Q never
reaches the level that the measures look for; a sense-amplifier input pair
at minimum size raises model_offset_sigma to 52.0 to 60.6 mV; and a March
element that skips its read fails 58 of the self-test's cases.

Only read_bitline_swing stands in `signoff/pending`: it is missed after three
recorded attempts (doc/failures/read_bitline_swing.rst). The split at the
cold crossings, once pending, is met since the read mux opens ahead of the
wordline (doc/failures/read_split_cold.rst, doc/crossings.rst). Standby leakage stays a schematic figure: the
leakage bench builds the array from its own column level and takes the
bitline current through its own precharge supply.

In that run the powerup bench stopped at sf on a time step of 6e-22 s just
after the supply ramp, a failure of trapezoidal integration
(doc/failures/powerup_trap_sf.rst). The bench now uses gear, and its sf
figures above come from `signoff sim signoff/passram.toml powerup` with that
change on commit ed50861 (run pug_sf, extracted slice, 3.3 CPU minutes); the
same runs gave 1.3e-04, -8.2e-06, 4.0e-05 and 2.1e-04 V and no wrong read
at tt, ss, ff and fs. Gear costs 3.3 to 3.7 CPU minutes a corner there (runs
pug_tt to pug_fs), against 2.9 to 3.4 with trapezoidal integration in the CI
run, about 2 CPU minutes in all.

The macro has no feedback amplifier and no self-biased block, so it has no
stability or start-up row. Power-up is shown by the powerup bench, which
ramps both supplies from 0 V with the access flop pushed to power up set and
then runs the access sequence (rows powerup_flop_clear and powerup_read_data).

### Simulation cost

CPU minutes of each run, from the "Total analysis time" that ngspice prints
in each run's log (CI run of commit ed50861, up to eight runs at once on 8
cores; the weak-cell figures add the lone-cell sweep and the two macro runs).
ncurve (30 samples of one sweep), sense (30 samples of the offset search) and
leakage print no statistics, so their time is not given here. The model
prints it only for its access run (4.5 to 6.5 minutes); its whole command
took 622 to 675 s of wall time a corner in the runs of commit 53239ec.

`make test` misses the 75-minute (4500 s) requirement of the simulation
budget, and the 30 minutes that CI aims at. It took 7140 s of wall time in
the last CI run, of commit 03afca2 (which differs from ed50861 in its
documents and in the powerup bench's integration), and 6723 s in the run of
ed50861 (up to two runs outside CI shared the machine for part of it). The
rows alone took 5543 s in the run of 03afca2, already over 4500 s, because
the macro run takes 61 to 87 CPU minutes a corner as one thread (run of
ed50861) and the rows wait for the one at ff. The planted faults, which signoff runs after the
rows, took 1569 s, of which the sense-pair fault reran the model
at the five corners two at a time (9.3 minutes each). That left no margin
under the 120 minutes that CI may take, so the model now starts its
whole-macro access run, which needs nothing from its other steps, beside them
on a second core. At tt this took the model from 9.3 to 4.5 minutes of wall
time with the same figures (`signoff sim` run model_bg_tt, 530 CPU s). Run
at ss (model_bg_ss) it gave the CI run's figures too, and on a copy with the
planted sense pair it gave a model_offset_sigma of 56.6 mV at tt. The whole
CI run with this change has not been timed.

| Bench | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| macro | 67.0 | 63.9 | 86.6 | 67.8 | 60.6 |
| power | 6.1 | 5.6 | 7.4 | 6.1 | 5.1 |
| access | 4.5 | 4.2 | 5.4 | 4.6 | 4.2 |
| access at -40 C and 1.08 V | - | 8.3 | - | - | 4.2 |
| powerup | 3.2 | 2.9 | 3.4 | stopped at 0.7 | 2.9 |
| shortclock | 4.1 | 4.1 | 5.1 | 4.0 | 3.8 |
| weakread | 4.2 | 8.6 | 4.2 | 4.1 | 4.3 |
| weakwrite | 4.1 | 9.0 | 4.3 | 4.2 | 3.8 |
| model, access run | 4.9 | 4.5 | 6.5 | 5.3 | 5.0 |
| slice (extracted slice alone) | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |

The macro run stays above its budget of 45 CPU minutes a corner, and at ff
it took 86.6 minutes against 63.0 in the CI run of commit 881dfc1, before the
read mux was made to open ahead of the wordline and the replica gained cells.
Trapezoidal integration shortened the 16-cycle run at tt from 391 to 320 s,
but at reltol 1e-3 the full run at ss did not finish within its 90-minute cap
(doc/failures/macro_trap_ss.rst), so the macro and power benches are on gear;
the access-sequence and weak-cell benches keep trapezoidal integration at
reltol 1e-4.

## Tools and sign-off

The project needs `signoff`, the project's sign-off command, on the PATH,
together with ngspice 45, Icarus Verilog, Yosys (with its built-in
`read_slang`), OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and
the IHP SG13G2 kit under `$PDK_ROOT`; these come with the design machine and
are not installed by the project. The flow's own Python scripts need PyYAML
for the system Python (`python3-yaml`). `signoff run
signoff/passram.toml` judges every row of the specification at every corner.
Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

## Use

Set-up on a fresh machine (two commands):

```
apt-get update && apt-get install -y make git python3-venv python3-yaml
python3 -m pip install -r requirements.txt
```

The main job, the whole macro writing and reading the checkerboard and its
inverse at the typical corner:

```
make
```

The tests (pytest, then `signoff run` on every configuration in `signoff/`):

```
make test
```

`.ci/run` does the set-up in a fresh virtual environment and then runs
`make test`, which draws the slice (`make layout`, writing
`build/layout/slice.gds`) before `signoff run`. `make macro16` times the
16-cycle macro run at tt, `make slice-plot` redraws `doc/slice_layout.png`,
and `make crossings` runs each block's shortest bench at the crossings of the
supply and temperature ranges and writes `doc/crossings.rst` (outside CI,
about 90 CPU minutes). `make inputs` measures the setup and hold times of the
inputs and runs the access sequence with a 1 ns clock low time at every
corner for the datasheet (about 160 short runs a corner), and `make
datasheet-plots` redraws the datasheet's plots from the last `signoff run`.

## Files

| Path | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a block, the drawn slice among them; `levels.py` writes the column, bit, array and macro levels |
| `rtl/` | `march_c.sv`, the March C- self-test controller |
| `flow/` | `run.sh` takes the controller through the kit's stock OpenROAD flow and times it at the slow and fast corners |
| `layout/` | `column_slice.py` draws the slice with the kit's PCells, `rules.py` measures LU.b and the wide-line spaces, `plot_slice.py` draws its picture |
| `benches/` | ngspice decks of the benches; `stimulus.py` writes the pin stimulus from `passram/pattern.py` |
| `passram/` | N-curve extractor, the error model (`model.py`), the behavioural memory for the self-test (`memory.py`), the flow report reader, access sequences, readback check, the bench net names, the weak-cell command and the run-log check |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases; `tests/selftest/` the cocotb bench of the self-test in Icarus; `tests/cases/` holds the inputs the project writes, `tests/faults/` the planted faults |
| `doc/` | the datasheet with its plots (`plot_datasheet.py` draws them from a sign-off run), block ports, bit cell sizing, sense amplifier, decoding and write path, the access sequence, weak cells, the corner crossings, the review table, the design failures (`doc/failures/`) and the slice's picture |
