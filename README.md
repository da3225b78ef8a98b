# passram

passram is a 64-word by 4-bit single-port 6T SRAM hard macro for IHP SG13G2,
built from sg13_lv MOS at 1.2 V. It is the scratch memory of an automotive
sensor-interface chip and works from 1.08 to 1.32 V and from -40 to 125 C.
A read or write starts on the rising clock edge and is timed inside the macro
by a replica bitline. Every block is a hand-written SPICE subcircuit, and the
whole macro is simulated on transistors in ngspice.

```
            A[5:0] D[3:0] WE CE CLK
                      |
          +-----------v------------+        +----------------------------+
          | control                |  WLEN  | predecoder (PA from A[3:2],|
          | input latches, access  |------->| PB from A[5:4])            |
          | flop, PCH_N SAE RDEN   |        +-------------+--------------+
          | WREN WPULSE, done gate |                      | PA[3:0] PB[3:0]
          +---+----------------^---+        +-------------v--------------+
              |    RDONE  RWL  |            | 16 row drivers  -> WL[15:0]|
              |                |            +-------------+--------------+
              |       +--------+-------+                  |
              |       | dummy row  RWL |     +------------v--------------------+
              |       | replica column |     | array 16 x 16 bit cells         |
              |       | (17th, RBL)    |     | precharge + equalize per pair   |
              |       +----------------+     +------------+--------------------+
              |                                           | BL/BLB x 16
              |  RSEL_N[3:0] WSEL[3:0]      +-------------v--------------------+
              +---------------------------->| 4:1 column mux per bit          |
                (column decoder, A[1:0])    | sense amp, write driver, latch  |
                                            +-------------+--------------------+
                                                          |
                                                       Q[3:0]
```

## Results

Every figure below comes from the schematic (the transistor netlists in
`netlist/` with estimated wire loads, no layout yet). Access time is from CLK
at 50% to Q within 10% of its rail, the worse of a read of 0 and a read of 1.
No row has been run on an extracted layout: the drawn column slice is not
built, so `read_access`, whose limit names the extracted column, is met on
the schematic only.

Corners (from the locked limits): tt 1.2 V 27 C; ss 1.08 V 125 C; ff 1.32 V
-40 C; sf 1.08 V -40 C; fs 1.08 V 125 C. Run: `signoff run` inside `.ci/run`
on a clean clone of commit 2660367, schematic. Rows marked "own" are the
project's own rows in `signoff/passram.toml`; the others are the
specification's locked rows.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| write_read: bit errors / bits checked, checkerboard and inverse, 64 words at 125 MHz | 0 errors, 512 bits | 0 / 512 | 0 / 512 | 0 / 512 | 0 / 512 | 0 / 512 |
| read_access, CLK to Q, ns (read_access_stretch at tt) | 5.0 (2.5 at tt) | 1.062 | 1.695 | 0.702 | 1.339 | 1.377 |
| SVNM mean - 4 sigma, 30 samples, V | at least 0.12 | 0.351 | 0.299 | 0.394 | 0.401 | 0.186 |
| WTV mean - 4 sigma, 30 samples, V | at least 0.12 | 0.510 | 0.463 | 0.556 | 0.463 | 0.380 |
| sense_offset_sigma, 30 samples, mV | 15 | 6.43 | 6.43 | 6.59 | 6.02 | 7.51 |
| supply_current, read and write alternating at 125 MHz, mA | 0.4 at tt | 0.197 | 0.174 | 0.223 | 0.175 | 0.181 |
| standby_leakage, array, nA | 200 at ff, 27 C | - | - | 74.5 at 27 C | - | - |
| array leakage at the corner's own temperature, nA (own) | printed | 7.78 | 31.0 | 16.4 | 1.02 | 566 |
| model_access_agreement | 10 % | pending: the error model is not built | | | | |
| selftest rows (failures, tests, reset, route, setup and hold) | | pending: the self-test and its flow are not built | | | | |
| access_read_data, wrong reads (own) | 0 | 0 | 0 | 0 | 0 | 0 |
| powerup_flop_clear, ACCESS 2.5 ns after a start with the flop set, V (own) | 0.1 | 3.4e-5 | 1.1e-4 | 1.8e-5 | 4.1e-5 | 7.4e-5 |
| read_split_nominal_min / _max, SBL/SBLB at SAE, mV (own) | 100 to 300 | 200.7 / 209.0 | 193.8 / 200.1 | 282.2 / 290.5 | 234.2 / 236.5 | 145.5 / 152.6 |
| sense_before_precharge, ps (own) | at least 0 | 689 | 1078 | 457 | 850 | 866 |
| write_before_wordline_off, ns (own) | at least 0.1 | 0.713 | 1.187 | 0.472 | 0.768 | 0.996 |
| short_clock_read_data, 0.5 ns clock high (own) | 0 | 0 | 0 | 0 | 0 | 0 |
| powerup_read_data, supplies from 0 V (own) | 0 | 0 | 0 | 0 | 0 | 0 |
| weak_cell_write, 4 sigma write-worst cell flipped before the wordline falls, smaller of 0 and 1, ns (own) | at least 0 | 0.697 | 1.153 | 0.465 | 0.730 | 0.980 |
| weak_cell_write_data, wrong reads after the weak writes (own) | 0 | 0 | 0 | 0 | 0 | 0 |
| weak_cell_split, 4 sigma read-worst cell read after the opposite value, mV (own) | at least 100 | 188.2 | 174.9 | 263.3 | 199.2 | 137.8 |
| weak_cell_read_data (own) | 0 | 0 | 0 | 0 | 0 | 0 |
| macro run, wall time with eight runs at once (CPU time within 2 % of it), min | aim: 25 CPU min | 63 | 60 | 63 | 63 | 56 |

The macro run is far above the aim of 25 CPU minutes a corner; the bench's
`minutes` is 90. `make test` took 81 minutes (4836 s) in the same CI run. Rows that
are not met, or not built yet, are listed in `signoff/pending` with their
reasons.

## Tools and sign-off

The project needs `signoff`, the project's sign-off command, on the PATH,
together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`; these come
with the design machine and are not installed by the project. `signoff run
signoff/passram.toml` judges every row of the specification at every corner.
Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

## Use

Set-up on a fresh machine (two commands):

```
apt-get update && apt-get install -y make git python3-venv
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
`make test`. `make macro16` times the 16-cycle macro run at tt.

## Files

| Path | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a block; `levels.py` writes the column, slice, bit, array and macro levels |
| `benches/` | ngspice decks of the benches; `stimulus.py` writes the pin stimulus from `passram/pattern.py` |
| `passram/` | N-curve extractor, access sequences, readback check |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases; `tests/cases/` holds the inputs the project writes |
| `doc/` | block ports, bit cell sizing, sense amplifier, decoding and write path, the access sequence, the review table and the design failures |
