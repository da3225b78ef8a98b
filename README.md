# passram

passram is a 64-word by 4-bit single-port 6T SRAM hard macro for IHP SG13G2,
built from sg13_lv MOS at 1.2 V. It is the scratch memory of an automotive
sensor-interface chip and works from 1.08 to 1.32 V and from -40 to 125 C.
A read or write starts on the rising clock edge and is timed inside the macro
by a replica bitline. Every block is a hand-written SPICE subcircuit, and the
whole macro is simulated on transistors in ngspice. One column slice (16 cells,
precharge, mux, sense amplifier and write driver) is drawn with the kit's
PCells, and every whole-macro bench simulates its extracted netlist in all
four bits. The array's cells run from their own supply pin, VDDA, to which
nothing but bit cells and replica cells connect, and the cells' data-retention
voltage (DRV) under mismatch is measured on 256-cell blocks and extrapolated
to larger instances by extreme-value statistics (doc/retention.rst).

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
commit d809b84 (CI run of commit d809b84), which ended in SIGNOFF OPEN with
only read_bitline_swing failing, 33 of 34 specification items, 10 of 10
goals and 3 of 3 planted faults passed, and SIGNOFF PASS for the drawn
slice. Every macro part read all its bits at its first solver setting
(row macro_parts_rerun 0 at every corner). No circuit and no deck changed
since the CI run of commit 3f1e324, and every figure here but the weak-cell
rows equals the one that this table gave from that run, to the digits given.
The weak-cell rows had been given from the CI run of commit 6b64e1a, when
the bench still took two runs a corner; the one run differs from them by at
most 0.19% (times) and 0.16 mV (splits) (doc/weak_cells.rst).

"Extracted slice" means that the drawn column slice is simulated from its
extracted netlist (capacitance only) as column 0 of all four bits, with every
other block on its schematic and estimated wire loads (signoff labels these
rows "on the schematic" because the other blocks have no layout);
"schematic" means no extracted layout in the run; "extracted slice alone" is
the slice's own configuration, `signoff/column_slice.toml`; "model" is the
error model (`passram/model.py`). Access time is from CLK at 50% to Q within
10% of its rail, the worse of a read of 0 and a read of 1. Rows marked "own"
are the project's own rows; the others are the specification's locked rows.

Corners (from the locked limits): tt 1.2 V 27 C; ss 1.08 V 125 C; ff 1.32 V
-40 C; sf 1.08 V -40 C; fs 1.08 V 125 C.

| Row | Limit | Source, run | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| write_read: bit errors / bits checked, checkerboard and inverse, 64 words at 125 MHz | 0 errors, 512 bits | extracted slice, CI d809b84 | 0 / 512 | 0 / 512 | 0 / 512 | 0 / 512 | 0 / 512 |
| macro_parts_rerun, macro parts run again after a time-step stop (own, printed) | printed | extracted slice, CI d809b84 | 0 | 0 | 0 | 0 | 0 |
| read_access, CLK to Q, ns (read_access_stretch at tt) | 5.0 (2.5 at tt) | extracted slice, CI d809b84 | 1.022 | 1.634 | 0.675 | 1.289 | 1.317 |
| SVNM mean - 4 sigma, 30 samples, V | at least 0.12 | schematic, CI d809b84 | 0.351 | 0.299 | 0.394 | 0.401 | 0.186 |
| WTV mean - 4 sigma, 30 samples, V | at least 0.12 | schematic, CI d809b84 | 0.510 | 0.463 | 0.556 | 0.463 | 0.380 |
| sense_offset_sigma, 30 samples, mV | 15 | schematic, no wire on SBL/SBLB, CI d809b84 | 6.43 | 6.43 | 6.59 | 6.02 | 7.51 |
| supply_current, read and write alternating at 125 MHz, mA (supply_current_corners, printed, at the other corners) | 0.4 at tt | extracted slice, CI d809b84 | 0.229 | 0.201 | 0.260 | 0.202 | 0.211 |
| standby_leakage, array, nA | 200 at ff, 27 C | schematic, CI d809b84 | - | - | 74.5 at 27 C | - | - |
| array leakage at the corner's own temperature, nA (own, printed) | printed | schematic, CI d809b84 | 7.78 | 31.0 | 16.4 | 1.02 | 566 |
| model_access_agreement, model against the access run, % | 10 | model, CI d809b84 | 0.96 | 1.28 | 0.72 | 1.30 | 0.95 |
| model_offset_sigma, mV (own) | 15 | model, CI d809b84 | 7.96 | 7.86 | 8.16 | 7.66 | 8.67 |
| model_split_agreement, split at SAE against the access run's read of 1, % (own, printed) | printed | model, CI d809b84 | 2.78 | 2.97 | 2.36 | 3.21 | 2.66 |
| model_access, ns (own, printed) | printed | model, CI d809b84 | 1.012 | 1.613 | 0.670 | 1.273 | 1.305 |
| model_array_failure_at_sae, 256 bits at the replica's SAE (own, printed) | printed | model, CI d809b84 | 4.0e-52 | 2.4e-35 | 1.0e-72 | 3.0e-31 | 7.2e-45 |
| access_read_data, wrong reads (own) | 0 | extracted slice, CI d809b84 | 0 | 0 | 0 | 0 | 0 |
| short_clock_read_data, 0.5 ns clock high, wrong reads (own) | 0 | extracted slice, CI d809b84 | 0 | 0 | 0 | 0 | 0 |
| read_split_nominal_min / max, SBL/SBLB at SAE, mV (own) | 100 / 300 | extracted slice, CI d809b84 | 215.7 / 223.2 | 182.8 / 189.3 | 242.6 / 250.6 | 182.7 / 189.4 | 200.2 / 206.6 |
| read_split_cold_min / max at -40 C and 1.08 V, mV (own) | 100 / 300 | extracted slice, CI d809b84 | - | 188.4 / 194.9 | - | - | 211.1 / 217.6 |
| read_bitline_swing, bitline swing at wordline fall over the split (own, pending) | at most 2.5 | extracted slice, CI d809b84 | 4.23 | 4.09 | 4.18 | 4.08 | 4.28 |
| bitline swing at wordline fall, mV (own, printed) | printed | extracted slice, CI d809b84 | 920 | 757 | 1025 | 753 | 865 |
| read_wordline_off_ps, RDONE to WLOFF, ps (own, printed) | printed | extracted slice, CI d809b84 | 157 | 242 | 107 | 190 | 204 |
| sense_before_precharge, ps (own) | at least 0 | extracted slice, CI d809b84 | 779 | 1211 | 515 | 954 | 988 |
| write_before_wordline_off, ns (own) | at least 0.1 | extracted slice, CI d809b84 | 0.719 | 1.186 | 0.478 | 0.754 | 1.025 |
| powerup_flop_clear, V / powerup_read_data (own) | 0.1 / 0 | extracted slice, CI b822b5c | 1.5e-04 / 0 | 1.3e-05 / 0 | 4.1e-05 / 0 | 1.1e-02 / 0 | 2.7e-04 / 0 |
| weak_cell_write, ns / weak_cell_write_data, one macro run with four shifted cells (own) | at least 0 / 0 | extracted slice, CI d809b84 | 0.695 / 0 | 1.136 / 0 | 0.466 / 0 | 0.684 / 0 | 0.998 / 0 |
| weak_cell_split, mV / weak_cell_read_data (own) | at least 100 / 0 | extracted slice, CI d809b84 | 175.0 / 0 | 139.5 / 0 | 206.0 / 0 | 134.1 / 0 | 161.9 / 0 |
| readpath_read_data, reads of 0, 1 and 0 from two bit cells through the output latch (own) | 0 | schematic, CI d809b84 | 0 | 0 | 0 | 0 | 0 |
| slice_read_data (own) / split at SAE, mV (printed) | 0 / printed | extracted slice alone, CI d809b84 | 0 / 123.2 | 0 / 45.1 | 0 / 234.0 | 0 / 78.7 | 0 / 78.7 |
| slice_sense_offset, drawn sense amplifier at nominal, mV (own) | at most 2 | extracted slice alone, CI d809b84 | 0.33 | 0.34 | 0.29 | 0.31 | 0.34 |
| drv_block_worst, DRV of the worst cell of a 256-cell block, 30 blocks at fs, mV (own, printed) | printed | schematic, CI 9d88320 | - | - | - | - | 207.6 to 233.5 |
| drv_block_max_mean / sigma, the 30 block maxima, mV (own, printed) | printed | schematic, CI 9d88320 | - | - | - | - | 219.2 / 7.08 |
| Gumbel goals by moments, worst-case DRV at 99.9% of 1 / 16 / 256 / 4096 blocks (256 bit to 1 Mbit), mV | printed | schematic, CI 9d88320 | - | - | - | - | 254.2 / 269.5 / 284.8 / 300.1 |
| drv_cell_mean / sigma, cells' DRV in a block (30 blocks at fs, 2 elsewhere), mV (own, printed) | printed | schematic, CI 9d88320 | 95.4 / 15.4 | 108.4 / 16.2 | 74.9 / 14.0 | 93.4 / 17.2 | 169.1 / 17.2 |
| model_drv_mean / sigma, cell DRV from the two states' hold margins, mV (own, printed) | printed | model, CI 9d88320 | 91.7 / 14.2 | 107.5 / 13.2 | 73.6 / 13.1 | 93.4 / 15.7 | 166.7 / 15.0 |
| model_drv_gauss, Gaussian worst-case DRV of 1 / 4096 blocks, mV (own, printed) | printed | model, CI 9d88320 | 165.0 / 186.1 | 177.3 / 207.5 | 139.5 / 160.3 | 175.0 / 206.0 | 249.6 / 278.7 |

The self-test and its flow have no corner of their own (CI run of commit
d809b84): 59 tests, no failure, no unknown output after reset, no listed
miss, 7 of 10 runs with random read failures flagged; no route or antenna
violation; setup and hold slack 0.853 / 0.265 ns at the slow corner and
1.989 / 0.084 ns at the fast one. The drawn slice passes DRC and LVS
(SIGNOFF PASS of `signoff/column_slice.toml` in the same run), with an LU.b
distance of 8.345 um and no wide-line space violation. All four planted
faults were caught in that run: the missing Via1 fails the slice's LVS, the
swapped output-latch inputs fail readpath_read_data at every corner, the
minimum-size sense pair fails model_offset_sigma, and the skipped March read
fails the self-test.

The DRV rows come from the CI run of commit 9d88320, and the CI run of commit
b822b5c (clean clone, empty HOME, exit 0) gave every DRV figure of the table
again to the digits given. That run ended in SIGNOFF OPEN with only
read_bitline_swing failing (33 of 34 specification items), 10 of 10 goals,
3 of 3 planted faults caught and SIGNOFF PASS for the drawn slice, after the
replica's RBLB got a net of its own and the powerup bench's step was bounded
at 0.1 ns (doc/failures/powerup_gear_sf.rst); the powerup row gives its
figures. Against the run of commit d809b84 its read access came within
0.2%, read_bitline_swing within 0.03, and model_access_agreement moved by
up to 0.07 points; write_read was 0 of 512 and macro_parts_rerun 0 at every
corner. The other rows were not compared figure by figure.
doc/retention.rst explains the DRV figures.

Four rows stand in `signoff/pending`. read_bitline_swing is missed after
three recorded attempts (doc/failures/read_bitline_swing.rst), and the
wordline pulse waits for its redesign. ci_make_test_time is CI's own time
(see below), and ci_drv_bench_cost the drv bench's 38.1 CPU minutes in that run against
the 15 it is given. retention_mode stands because the retention mode on VDDA
is not built. `make drv` has fitted its 64 blocks at each of -40, 27 and
125 C (doc/retention.rst).

### Simulation cost

make test took 4572 s in the CI run of commit b822b5c: about 133 s before the
passram sign-off, 3938 s in the rows (bounded by the macro at sf) and 501 s in
the planted faults. That misses the simulation budget's requirement of
4200 s, as every recorded CI run since the requirement was set has (4507 s on
9d88320, 4539 s on d809b84, 4598 s on 67d2b93, 4659 s on 6b64e1a, 4825 s on
3f1e324, 5222 s on 916fce1), and it stands in `signoff/pending` as
ci_make_test_time. signoff runs on six slots, and the macro and model
commands share two extra slots for the processes that they run beside their
first, so that no more than eight ngspice processes ran at once
(doc/ci_cost.rst). The rows' runs took 489 CPU minutes, 61 minutes of 8
cores, so only cheaper runs can bring the rows much below an hour. The drv
bench took 41.6 CPU minutes against the 15 it is given (ci_drv_bench_cost).

The table gives each bench's CPU time, user plus system, in minutes, as
CI's process sampler (`passram/processes.py`) read it from the system in
that run, with at most eight processes on the 8 cores.

| Bench | tt | ss | ff | sf | fs | In all |
|---|---|---|---|---|---|---|
| macro, four parts | 60.7 | 52.4 | 64.7 | 78.3 | 53.9 | 310.0 |
| access with the short-clock cycles | 4.0 | 3.7 | 4.0 | 4.0 | 3.7 | 19.5 |
| access at -40 C and 1.08 V | - | 4.7 | - | - | 4.4 | 9.1 |
| power | 4.7 | 3.9 | 4.0 | 3.6 | 3.1 | 19.3 |
| powerup, step bounded at 0.1 ns | 4.2 | 3.7 | 4.9 | 4.7 | 4.3 | 21.8 |
| weak cells, one run | 2.8 | 2.3 | 2.7 | 2.8 | 2.4 | 13.0 |
| model, eight decks | 7.4 | 7.0 | 6.4 | 5.6 | 6.0 | 32.5 |
| sense, 30 samples | 3.0 | 2.9 | 2.8 | 2.7 | 3.1 | 14.5 |
| drv, 30 blocks at fs and 2 at each other corner | 2.6 | 2.6 | 3.6 | 1.9 | 30.9 | 41.6 |
| ncurve, leakage, read path, slice and its offset search | 1.6 | 1.5 | 1.7 | 1.5 | 1.6 | 7.7 |
| planted faults (sense pair, output latch) | 5.2 | 5.3 | 5.2 | 5.4 | 5.6 | 26.5 |

In all 515.4 CPU minutes for 472 ngspice runs, pytest's small decks
included. A run's CPU time varies by up to 10% from one CI run to the next on
this machine. The history of CI runs is in doc/ci_runs.rst, the schedule and
the sampler in doc/ci_cost.rst, and the solver settings in
doc/solver_settings.rst and doc/solver_settings_access.rst.

## Tools and sign-off

The project needs `signoff`, the project's sign-off command, on the PATH,
together with ngspice 45, Icarus Verilog, Yosys (with its built-in
`read_slang`), Magic and Netgen for the slice's extraction and LVS, KLayout's
Python module, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and
the IHP SG13G2 kit under `$PDK_ROOT`. These come with the design machine and
are not installed by the project. The flow's own Python scripts need PyYAML
for the system Python (`python3-yaml`). `signoff run signoff/passram.toml`
judges every row of the specification at every corner, and `signoff run
signoff/column_slice.toml` the drawn slice. Only a run that ends in SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`.

## Use

Set-up on a fresh machine (two commands):

```
apt-get update && apt-get install -y make git python3-venv python3-yaml
python3 -m pip install -r requirements.txt
```

The main job writes the checkerboard and its inverse into the whole macro and
reads them back at the typical corner:

```
make
```

It runs the macro bench's four parts two at a time, since no other command
holds the extra slots, and takes about half an hour: the four parts at tt
took 16.3 to 17.3 CPU minutes each in the CI run of commit d809b84 (`make`
itself was not timed on this commit). Nothing is printed until the
first pair ends; then a line such as `macro part checkerboard_lower: 0 of 128
bits wrong, 877 CPU s` shows as each part ends, and the rows at the end. Each
part's deck, log and readback are in `build/macro_tt/spec/macro/tt/`.

The tests (pytest, then `signoff run` on every configuration in `signoff/`):

```
make test
```

`.ci/run` does the set-up in a fresh virtual environment and then runs
`make test`, which draws the slice (`make layout`, writing
`build/layout/slice.gds`) before `signoff run`. Outside CI, `make macro16`
compares the 16-cycle macro run under the parts' solver setting and the
reference (doc/solver_settings.rst), `make slice-plot` redraws
`doc/slice_layout.png`, `make crossings` runs each block's shortest bench at
the crossings of the supply and temperature ranges and writes
`doc/crossings.rst` (about 90 CPU minutes), `make inputs` measures the setup
and hold times of the inputs for the datasheet, `make datasheet-plots`
redraws the datasheet's plots from the last `signoff run`, `make drv` runs
the DRV survey and the 64-block sweeps at -40, 27 and 125 C with their
Gumbel fit (`build/drv/fit.txt`, `doc/retention_gumbel.png`; with `DRV_JOBS=8` its
232 blocks took 298 CPU minutes and about 42 minutes, in the runs of commits
9b7df19 and 2e33632 that doc/retention.rst gives), and `make drv-restore` compares the swept DRV of a block's
worst cells with the lowest VDDA from which they read back.

## Files

| Path | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a block, the drawn slice among them; `levels.py` writes the column, bit, array and macro levels |
| `rtl/` | `march_c.sv`, the March C- self-test controller |
| `flow/` | `run.sh` takes the controller through the kit's stock OpenROAD flow and times it at the slow and fast corners |
| `layout/` | `column_slice.py` draws the slice with the kit's PCells, `junctions.py` measures the bit cell's drawn junctions, `rules.py` measures LU.b and the wide-line spaces, `plot_slice.py` draws its picture |
| `benches/` | ngspice decks of the benches; `stimulus.py` writes the pin stimulus and the start states from `passram/pattern.py`, `drv_block.py` the 256-cell block of the DRV benches, `drv_rerun.py` runs a make drv block again with the trapezoidal rule where its ramp stopped on a time step, `drv_restore.py` the restore check |
| `passram/` | the macro bench's parts (`macro.py`), the weak-cell bench, the error model (`model.py`), the N-curve extractor, the behavioural memory for the self-test (`memory.py`), the flow report reader, access sequences, readback check, the bench net names, the run-log check, the operating-point comparison (`opcheck.py`), CI's ngspice process sampler (`processes.py`), the extra slots that the macro and model commands share (`slots.py`), the schedule replay (`schedule.py`), the DRV of a block's cells from the drv bench's ramps (`drv.py`) and the extreme-value fits of `make drv` (`gumbel.py`) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest cases; `tests/selftest/` the cocotb bench of the self-test in Icarus; `tests/cases/` holds the inputs the project writes, `tests/faults/` the planted faults |
| `doc/` | the datasheet with its plots, block ports, bit cell sizing, sense amplifier, the drawn slice (`slice.rst`), decoding and write path, the access sequence, weak cells, the corner crossings, the solver settings, data retention (`retention.rst`), the history of CI runs (`ci_runs.rst`), the CI schedule and cost (`ci_cost.rst`), the review table, the design failures (`doc/failures/`) and the slice's picture |
