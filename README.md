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
`netlist/` with estimated wire loads, no layout yet), simulated by `signoff
sim signoff/passram.toml BENCH` on the commit that carries this table.
Access time is from CLK at 50% to Q within 10% of its rail, the worse of a
read of 0 and a read of 1.

RESULTS_TABLE

The macro run's CPU time is in the table under "macro CPU". Rows that are not
met, or not built yet, are listed in `signoff/pending` with their reasons.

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
