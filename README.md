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

The figures come from `signoff run` inside `.ci/run` on clean clones. The
rows come from the run of commit 48cd2bc; write_read, the supply current and
the simulation cost come from the run of commit 881dfc1, which differs from it
only in putting the macro and power benches back on gear integration
(doc/failures/macro_trap_ss.rst). When this table was written, the macro run
at ss of commit 881dfc1 had not finished (77 CPU minutes, of which about 13
went to its operating point), so write_read at ss and `make test`'s wall time
of that run are not given; the macro's cap is now 110 minutes. "Extracted slice" means that the drawn
column slice is simulated from its extracted netlist (capacitance only) as
column 0 of all four bits, with every other block on its schematic and
estimated wire loads; "schematic" means no extracted layout in the run;
"extracted slice alone" is the slice's own configuration,
`signoff/column_slice.toml`. Access time is from CLK at 50% to Q within 10%
of its rail, the worse of a read of 0 and a read of 1. Rows marked "own" are
the project's own rows; the others are the specification's locked rows.

Corners (from the locked limits): tt 1.2 V 27 C; ss 1.08 V 125 C; ff 1.32 V
-40 C; sf 1.08 V -40 C; fs 1.08 V 125 C.

| Row | Limit | Source | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| write_read: bit errors / bits checked, checkerboard and inverse, 64 words at 125 MHz (commit 881dfc1) | 0 errors, 512 bits | extracted slice | 0 / 512 | still running (see below) | 0 / 512 | 0 / 512 | 0 / 512 |
| read_access, CLK to Q, ns (read_access_stretch at tt) | 5.0 (2.5 at tt) | extracted slice | 1.017 | 1.625 | 0.671 | 1.278 | 1.317 |
| SVNM mean - 4 sigma, 30 samples, V | at least 0.12 | schematic | 0.351 | 0.299 | 0.394 | 0.401 | 0.186 |
| WTV mean - 4 sigma, 30 samples, V | at least 0.12 | schematic | 0.510 | 0.463 | 0.556 | 0.463 | 0.380 |
| sense_offset_sigma, 30 samples, mV | 15 | schematic | 6.43 | 6.43 | 6.59 | 6.02 | 7.51 |
| supply_current, read and write alternating at 125 MHz, mA (commit 881dfc1) | 0.4 at tt | extracted slice | 0.221 | - | 0.250 | 0.195 | 0.203 |
| standby_leakage, array, nA | 200 at ff, 27 C | schematic | - | - | 74.5 at 27 C | - | - |
| array leakage at the corner's own temperature, nA (own) | printed | schematic | 7.78 | 31 | 16.4 | 1.02 | 566 |
| access_read_data, wrong reads (own) | 0 | extracted slice | 0 | 0 | 0 | 0 | 0 |
| powerup_flop_clear, ACCESS 2.5 ns after a ramp with the flop set, V (own) | 0.1 | extracted slice | 1.2e-04 | -8.1e-06 | 3.8e-05 | 6.0e-04 | 2.3e-04 |
| read_split_nominal_min, SBL/SBLB at SAE, mV (own) | at least 100 | extracted slice | 180.8 | 176.4 | 251.2 | 200.5 | 145.8 |
| read_split_nominal_max, mV (own) | at most 300 | extracted slice | 189.5 | 178.7 | 254.0 | 210.1 | 151.5 |
| read_bitline_swing, bitline swing at wordline fall over the split (own, pending) | at most 2.5 | extracted slice | 5.31 | 4.43 | 4.15 | 3.81 | 6.22 |
| bitline swing at wordline fall, mV (own, printed) | printed | extracted slice | 961 | 782 | 1042 | 763 | 907 |
| sense_before_precharge, ps (own) | at least 0 | extracted slice | 756 | 1176 | 503 | 928 | 954 |
| write_before_wordline_off, ns (own) | at least 0.1 | extracted slice | 0.717 | 1.187 | 0.478 | 0.751 | 1.021 |
| short_clock_read_data, 0.5 ns clock high (own) | 0 | extracted slice | 0 | 0 | 0 | 0 | 0 |
| powerup_read_data, supplies from 0 V (own) | 0 | extracted slice | 0 | 0 | 0 | 0 | 0 |
| weak_cell_write, 4 sigma write-worst cell flipped before the wordline falls, ns (own) | at least 0 | extracted slice | 0.693 | 1.129 | 0.465 | 0.682 | 0.995 |
| weak_cell_write_data, wrong reads (own) | 0 | extracted slice | 0 | 0 | 0 | 0 | 0 |
| weak_cell_split, 4 sigma read-worst cell after the opposite value, mV (own) | at least 100 | extracted slice | 169.8 | 151.2 | 228.4 | 169.2 | 134.3 |
| weak_cell_read_data (own) | 0 | extracted slice | 0 | 0 | 0 | 0 | 0 |
| slice_read_data, row 15 against 15 opposing rows, wrong reads (own) | 0 | extracted slice alone | 0 | 0 | 0 | 0 | 0 |
| slice bench split at SAE, fixed wordline to SAE, mV (own, printed) | printed | extracted slice alone | 127.2 | 48.1 | 239.2 | 81.8 | 81.7 |

The drawn slice passes the kit's DRC with no error and matches its schematic
in LVS (SIGNOFF PASS of `signoff/column_slice.toml`); it is 10.50 by 79.98 um,
839.79 um2 as signoff reports it, with 114.6 fF of wiring. The own rule
measurement gives an LU.b distance of 8.345 um (at most 20), no wide-line
space violation, and a margin of 0.06 um (rows lu_b_distance, wide_space,
wide_space_margin). Both planted faults are caught: a missing Via1 on cell
15's BL contact fails the slice's LVS, and swapped output-latch inputs fail
access_read_data at every corner.

The power bench gave no figure at ss: its operating point there needs source
stepping after both gmin stepping methods fail, and the run passed its
10-minute cap (the same operating point took about 13 minutes in the macro
run at ss). Its row at the other corners, supply_current_corners, is printed
only; the specification's supply_current is judged at tt.

The supply current at tt was 0.197 mA before the read wordline was given its
WLOFF path (CI run of commit 2660367, schematic) and is 0.221 mA now; the
extracted slice, the WLOFF buffer and the eleven-cell replica were changed
together, so the two figures do not isolate the wordline's share.

The error model, the self-test with its flow and the datasheet are not built
yet, so model_access_agreement and the self-test rows stand in
`signoff/pending`, together with read_bitline_swing (missed after three
attempts, doc/failures/read_bitline_swing.rst) and the split at the cold
crossings (doc/crossings.rst). Standby leakage stays a schematic figure: the
leakage bench builds the array from its own column level and takes the
bitline current through its own precharge supply.

The macro has no feedback amplifier and no self-biased block, so it has no
stability or start-up row. Power-up is shown by the powerup bench, which
ramps both supplies from 0 V with the access flop pushed to power up set and
then runs the access sequence (rows powerup_flop_clear and powerup_read_data).

### Simulation cost

CPU minutes of each run, from the "Total analysis time" that ngspice prints
in each run's log (commit 881dfc1, eight runs at once on 8 cores; the weak-cell
figures add the lone-cell sweep and the two macro runs). ncurve (30 samples
of one sweep), sense (30 samples of the offset search) and leakage print no
statistics, so their time is not given here. `make test` took 5729 s of wall time
in the run of commit 48cd2bc (with the macro at ss stopped at its 90-minute
cap and other runs sharing the machine), against the 75-minute (4500 s)
requirement and the 30 minutes that CI aims at; the requirement is missed.

| Bench | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| macro | 61.3 | not finished at 77 | 63.0 | 63.7 | 58.7 |
| power | 5.1 | over its 10-minute cap | 5.1 | 5.0 | 5.6 |
| access | 4.0 | 3.8 | 3.9 | 4.1 | 4.2 |
| powerup | 2.4 | 2.1 | 2.4 | 2.5 | 2.1 |
| shortclock | 3.5 | 3.5 | 3.5 | 3.7 | 4.0 |
| weakread | 4.8 | 9.9 | 4.8 | 4.8 | 4.5 |
| weakwrite | 4.6 | 9.6 | 4.7 | 5.1 | 4.5 |
| slice | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |

The macro run stays above its budget of 45 CPU minutes a corner. Trapezoidal
integration shortened the 16-cycle run at tt from 391 to 320 s, but at
reltol 1e-3 the full run at ss did not finish within its 90-minute cap
(doc/failures/macro_trap_ss.rst), so the macro and power benches are back on
gear; the access-sequence and weak-cell benches keep trapezoidal integration
at reltol 1e-4. Starting those benches idle took the access bench at ss from
10 to 13 CPU minutes down to about 5.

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
about 90 CPU minutes).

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
| `doc/` | block ports, bit cell sizing, sense amplifier, decoding and write path, the access sequence, weak cells, the corner crossings, the review table, the design failures and the slice's picture |
