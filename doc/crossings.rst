Corner crossings
================

The signoff corners put each process corner at one temperature and supply. Before the
corners count as closed, each block's shortest bench also runs once where the
specification's ranges (1.08 to 1.32 V, -40 to 125 C) cross the other way. These runs
are outside CI. ``make crossings`` calls ``benches/crossings.py``, which runs each bench as
one ``signoff sim`` at a process corner with its temperature and supply moved by
``--at temp=T --at vdd=V``, two runs at a time with one core each. Every figure below,
failures too, names the run that it comes from.

Crossings
---------

===========  =======  ===============  ==========  =============================================================
Crossing     Process  Temperature (C)  Supply (V)  Stresses
===========  =======  ===============  ==========  =============================================================
ss_cold_low  ss       -40              1.08        slow and cold at low supply
ff_hot_low   ff       125              1.08        fast and hot at low supply, where leakage opposes a read most
ff_hot_high  ff       125              1.32        fast and hot at high supply, the most leakage
sf_hot_low   sf       125              1.08        slow NMOS and fast PMOS, hot
fs_cold_low  fs       -40              1.08        fast NMOS and slow PMOS, cold
===========  =======  ===============  ==========  =============================================================

The macro has no resistors or capacitors of the kit. The wire loads of the schematic are
estimates written as plain capacitors and are not devices, so the crossing of passives
against transistors has nothing to vary and is not run.

Benches
-------

===============  =========================  =============  ==================================================================
Bench            Configuration              Netlist asked  Block
===============  =========================  =============  ==================================================================
weakread         signoff/passram.toml       as configured  4 sigma read-worst cell read after the opposite value, whole macro
access           signoff/passram.toml       as configured  access sequence, every periphery block of the macro
sense            signoff/passram.toml       as configured  sense amplifier offset search, 30 samples
ncurve           signoff/passram.toml       as configured  bit cell N-curves, 30 samples
slice            signoff/column_slice.toml  schematic      column slice, write and read of row 15 against 15 opposing rows
slice_extracted  signoff/column_slice.toml  extracted      the same on the extracted slice
===============  =========================  =============  ==================================================================

The slice bench runs twice, on the schematic and on the slice extracted from
``build/layout/slice.gds`` where that file existed at the time of the run. A passram bench
simulates the extracted slice wherever its configuration gives the slice a layout. The
netlist of each run below is read from the netlists that signoff wrote for it. The sense
and ncurve benches run their rows' own 30 mismatch samples.

Summary
-------

Met means that every row of the bench held, missed that the bench ran and a row did not
hold, and failed that the bench gave no value for a row.

===========  ========  ======  =====  ======  =====  ===============
Crossing     weakread  access  sense  ncurve  slice  slice_extracted
===========  ========  ======  =====  ======  =====  ===============
ss_cold_low  met       missed  met    met     met    met
ff_hot_low   met       missed  met    met     met    met
ff_hot_high  met       missed  met    met     met    met
sf_hot_low   met       missed  met    met     met    met
fs_cold_low  missed    missed  met    met     met    met
===========  ========  ======  =====  ======  =====  ===============

Every read of every crossing returned the right data. The misses are of two kinds, both
listed in ``signoff/pending``. The bitline swing at wordline fall exceeds 2.5 times the
split everywhere, as it does at the signoff corners (row read_bitline_swing). In the cold
at low supply with slow PMOS (ss and fs at -40 C) the split at SBL/SBLB falls below
100 mV, for the nominal cell at both and for the weak cell at fs (part read_split_cold).
The likely cause, not yet checked by a run, is that the read PMOS lags its bitline most
there, while the replica, tuned for the split at ff, fires at the same point. It is not
mended yet.

Since then the cause was found to be the read mux opening late, and it is mended in commit
4178598 (doc/failures/read_split_cold.rst). The table below keeps the runs of commit
db6cbef. Rerun on the extracted slice after the change, ss and fs at -40 C and 1.08 V give
splits of 192.3 to 192.4 and 215.0 to 215.4 mV (runs a3_ss_cold and a3_fs_cold, every read
right), which the project's own rows read_split_cold_min and read_split_cold_max in
``signoff/passram.toml`` now check in CI, and the weak cell's split at fs -40 C 1.08 V is
169.6 mV with both reads right (run weakread_fs_cold of commit 7b40692, 485 s CPU). The
part read_split_cold has left ``signoff/pending``; read_bitline_swing stays there. The
other crossings were not rerun after the change.

Results
-------

Each row is judged by ``signoff sim`` against its own limit. signoff adds "on the
schematic" to a status whenever any cell of the bench came from its schematic, and the
netlist column says whether the slice was extracted. The commit is that of the run, and
a + after it means that the work tree held uncommitted edits (listed under Runs). A row
missed at a crossing is to be mended and kept as a row with ``at``, or listed in
``signoff/pending``.

weakread
~~~~~~~~

===========  ===================  ===========  ============  =======================  ===============  ========
Crossing     Row                  Worst value  Limit         Status                   Netlist          Commit
===========  ===================  ===========  ============  =======================  ===============  ========
ss_cold_low  weak_cell_split      100.4 mV     at least 100  met on the schematic     extracted slice  db6cbef
ss_cold_low  weak_cell_read_data  0            at most 0     met on the schematic     extracted slice  db6cbef
ff_hot_low   weak_cell_split      182.536 mV   at least 100  met on the schematic     extracted slice  db6cbef
ff_hot_low   weak_cell_read_data  0            at most 0     met on the schematic     extracted slice  db6cbef
ff_hot_high  weak_cell_split      231.79 mV    at least 100  met on the schematic     extracted slice  db6cbef
ff_hot_high  weak_cell_read_data  0            at most 0     met on the schematic     extracted slice  db6cbef
sf_hot_low   weak_cell_split      173.862 mV   at least 100  met on the schematic     extracted slice  db6cbef+
sf_hot_low   weak_cell_read_data  0            at most 0     met on the schematic     extracted slice  db6cbef+
fs_cold_low  weak_cell_split      70.56 mV     at least 100  missed on the schematic  extracted slice  db6cbef+
fs_cold_low  weak_cell_read_data  0            at most 0     met on the schematic     extracted slice  db6cbef+
===========  ===================  ===========  ============  =======================  ===============  ========

access
~~~~~~

===========  =========================  ===========  ============  =========================  ===============  ========
Crossing     Row                        Worst value  Limit         Status                     Netlist          Commit
===========  =========================  ===========  ============  =========================  ===============  ========
ss_cold_low  read_access                1.65133 ns   at most 5     met on the schematic       extracted slice  db6cbef+
ss_cold_low  read_access_stretch        1.65133 ns   at most 2.5   met on the schematic       extracted slice  db6cbef+
ss_cold_low  access_read_data           0            at most 0     met on the schematic       extracted slice  db6cbef+
ss_cold_low  read_split_nominal_min     77.368 mV    at least 100  missed on the schematic    extracted slice  db6cbef+
ss_cold_low  read_split_nominal_max     113.869 mV   at most 300   met on the schematic       extracted slice  db6cbef+
ss_cold_low  read_bitline_swing         11.5581      at most 2.5   missed on the schematic    extracted slice  db6cbef+
ss_cold_low  read_bitline_swing_mv      894.231 mV   no limit      measured on the schematic  extracted slice  db6cbef+
ss_cold_low  sense_before_precharge     1166.93 ps   at least 0    met on the schematic       extracted slice  db6cbef+
ss_cold_low  write_before_wordline_off  0.92126 ns   at least 0.1  met on the schematic       extracted slice  db6cbef+
ff_hot_low   read_access                1.02634 ns   at most 5     met on the schematic       extracted slice  db6cbef+
ff_hot_low   read_access_stretch        1.02634 ns   at most 2.5   met on the schematic       extracted slice  db6cbef+
ff_hot_low   access_read_data           0            at most 0     met on the schematic       extracted slice  db6cbef+
ff_hot_low   read_split_nominal_min     210.995 mV   at least 100  met on the schematic       extracted slice  db6cbef+
ff_hot_low   read_split_nominal_max     215.298 mV   at most 300   met on the schematic       extracted slice  db6cbef+
ff_hot_low   read_bitline_swing         3.78765      at most 2.5   missed on the schematic    extracted slice  db6cbef+
ff_hot_low   read_bitline_swing_mv      799.173 mV   no limit      measured on the schematic  extracted slice  db6cbef+
ff_hot_low   sense_before_precharge     745 ps       at least 0    met on the schematic       extracted slice  db6cbef+
ff_hot_low   write_before_wordline_off  0.84121 ns   at least 0.1  met on the schematic       extracted slice  db6cbef+
ff_hot_high  read_access                0.74293 ns   at most 5     met on the schematic       extracted slice  db6cbef+
ff_hot_high  read_access_stretch        0.74293 ns   at most 2.5   met on the schematic       extracted slice  db6cbef+
ff_hot_high  access_read_data           0            at most 0     met on the schematic       extracted slice  db6cbef+
ff_hot_high  read_split_nominal_min     259.674 mV   at least 100  met on the schematic       extracted slice  db6cbef+
ff_hot_high  read_split_nominal_max     265.243 mV   at most 300   met on the schematic       extracted slice  db6cbef+
ff_hot_high  read_bitline_swing         3.57632      at most 2.5   missed on the schematic    extracted slice  db6cbef+
ff_hot_high  read_bitline_swing_mv      928.678 mV   no limit      measured on the schematic  extracted slice  db6cbef+
ff_hot_high  sense_before_precharge     545.32 ps    at least 0    met on the schematic       extracted slice  db6cbef+
ff_hot_high  write_before_wordline_off  0.65126 ns   at least 0.1  met on the schematic       extracted slice  db6cbef+
sf_hot_low   read_access                1.26836 ns   at most 5     met on the schematic       extracted slice  db6cbef+
sf_hot_low   read_access_stretch        1.26836 ns   at most 2.5   met on the schematic       extracted slice  db6cbef+
sf_hot_low   access_read_data           0            at most 0     met on the schematic       extracted slice  db6cbef+
sf_hot_low   read_split_nominal_min     214.298 mV   at least 100  met on the schematic       extracted slice  db6cbef+
sf_hot_low   read_split_nominal_max     217.178 mV   at most 300   met on the schematic       extracted slice  db6cbef+
sf_hot_low   read_bitline_swing         3.20549      at most 2.5   missed on the schematic    extracted slice  db6cbef+
sf_hot_low   read_bitline_swing_mv      688.622 mV   no limit      measured on the schematic  extracted slice  db6cbef+
sf_hot_low   sense_before_precharge     918.64 ps    at least 0    met on the schematic       extracted slice  db6cbef+
sf_hot_low   write_before_wordline_off  0.96491 ns   at least 0.1  met on the schematic       extracted slice  db6cbef+
fs_cold_low  read_access                1.33883 ns   at most 5     met on the schematic       extracted slice  db6cbef+
fs_cold_low  read_access_stretch        1.33883 ns   at most 2.5   met on the schematic       extracted slice  db6cbef+
fs_cold_low  access_read_data           0            at most 0     met on the schematic       extracted slice  db6cbef+
fs_cold_low  read_split_nominal_min     55.617 mV    at least 100  missed on the schematic    extracted slice  db6cbef+
fs_cold_low  read_split_nominal_max     82.157 mV    at most 300   met on the schematic       extracted slice  db6cbef+
fs_cold_low  read_bitline_swing         18.1613      at most 2.5   missed on the schematic    extracted slice  db6cbef+
fs_cold_low  read_bitline_swing_mv      1010.08 mV   no limit      measured on the schematic  extracted slice  db6cbef+
fs_cold_low  sense_before_precharge     942.73 ps    at least 0    met on the schematic       extracted slice  db6cbef+
fs_cold_low  write_before_wordline_off  0.79114 ns   at least 0.1  met on the schematic       extracted slice  db6cbef+
===========  =========================  ===========  ============  =========================  ===============  ========

sense
~~~~~

===========  ==================  ===========  ==========  ====================  =========  =======
Crossing     Row                 Worst value  Limit       Status                Netlist    Commit
===========  ==================  ===========  ==========  ====================  =========  =======
ss_cold_low  sense_offset_sigma  5.833864 mV  at most 15  met on the schematic  schematic  03613c8
ff_hot_low   sense_offset_sigma  8.309705 mV  at most 15  met on the schematic  schematic  03613c8
ff_hot_high  sense_offset_sigma  9.638083 mV  at most 15  met on the schematic  schematic  03613c8
sf_hot_low   sense_offset_sigma  7.046425 mV  at most 15  met on the schematic  schematic  03613c8
fs_cold_low  sense_offset_sigma  6.105612 mV  at most 15  met on the schematic  schematic  03613c8
===========  ==================  ===========  ==========  ====================  =========  =======

ncurve
~~~~~~

``signoff sim`` prints the mean and sigma rows of SVNM and WTV but does not evaluate the
goals that combine them, so mean - 4 sigma is computed here from the printed values and
held to the goals' bound of 0.12 V.

===========  ======  ========  ==========  ==================  ======  =========  =======
Crossing     Figure  Mean (V)  Sigma (mV)  Mean - 4 sigma (V)  Status  Netlist    Commit
===========  ======  ========  ==========  ==================  ======  =========  =======
ss_cold_low  svnm    0.4343    23.20       0.3415              met     schematic  03613c8
ss_cold_low  wtv     0.5606    19.49       0.4826              met     schematic  03613c8
ff_hot_low   svnm    0.3991    33.14       0.2665              met     schematic  03613c8
ff_hot_low   wtv     0.5458    28.68       0.4311              met     schematic  03613c8
ff_hot_high  svnm    0.4790    35.48       0.3371              met     schematic  03613c8
ff_hot_high  wtv     0.6762    31.01       0.5522              met     schematic  03613c8
sf_hot_low   svnm    0.4371    21.16       0.3525              met     schematic  03613c8
sf_hot_low   wtv     0.5368    18.14       0.4642              met     schematic  03613c8
fs_cold_low  svnm    0.4149    47.92       0.2232              met     schematic  03613c8
fs_cold_low  wtv     0.5554    42.51       0.3853              met     schematic  03613c8
===========  ======  ========  ==========  ==================  ======  =========  =======

slice
~~~~~

===========  ================  ===========  =========  =========================  =========  =======
Crossing     Row               Worst value  Limit      Status                     Netlist    Commit
===========  ================  ===========  =========  =========================  =========  =======
ss_cold_low  slice_read_data   0            at most 0  met on the schematic       schematic  03613c8
ss_cold_low  slice_read_split  93.786 mV    no limit   measured on the schematic  schematic  03613c8
ff_hot_low   slice_read_data   0            at most 0  met on the schematic       schematic  03613c8
ff_hot_low   slice_read_split  186.871 mV   no limit   measured on the schematic  schematic  03613c8
ff_hot_high  slice_read_data   0            at most 0  met on the schematic       schematic  03613c8
ff_hot_high  slice_read_split  310.522 mV   no limit   measured on the schematic  schematic  03613c8
sf_hot_low   slice_read_data   0            at most 0  met on the schematic       schematic  03613c8
sf_hot_low   slice_read_split  129.01 mV    no limit   measured on the schematic  schematic  03613c8
fs_cold_low  slice_read_data   0            at most 0  met on the schematic       schematic  03613c8
fs_cold_low  slice_read_split  146.519 mV   no limit   measured on the schematic  schematic  03613c8
===========  ================  ===========  =========  =========================  =========  =======

slice_extracted
~~~~~~~~~~~~~~~

===========  ================  ===========  =========  ========  ===============  =======
Crossing     Row               Worst value  Limit      Status    Netlist          Commit
===========  ================  ===========  =========  ========  ===============  =======
ss_cold_low  slice_read_data   0            at most 0  met       extracted slice  03613c8
ss_cold_low  slice_read_split  50.057 mV    no limit   measured  extracted slice  03613c8
ff_hot_low   slice_read_data   0            at most 0  met       extracted slice  03613c8
ff_hot_low   slice_read_split  117.614 mV   no limit   measured  extracted slice  03613c8
ff_hot_high  slice_read_data   0            at most 0  met       extracted slice  03613c8
ff_hot_high  slice_read_split  202.274 mV   no limit   measured  extracted slice  03613c8
sf_hot_low   slice_read_data   0            at most 0  met       extracted slice  03613c8
sf_hot_low   slice_read_split  76.935 mV    no limit   measured  extracted slice  03613c8
fs_cold_low  slice_read_data   0            at most 0  met       extracted slice  03613c8
fs_cold_low  slice_read_split  88.465 mV    no limit   measured  extracted slice  03613c8
===========  ================  ===========  =========  ========  ===============  =======

Failures and warnings
---------------------

weakread_fs_cold_low (exit 1):

- weak_cell_split, missed on the schematic: 70.56 mV (at least 100) at fs temp=-40.0 vdd=1.08

access_ss_cold_low (exit 1):

- read_split_nominal_min, missed on the schematic: 77.368 mV (at least 100) at ss temp=-40.0 vdd=1.08
- read_bitline_swing, missed on the schematic: 11.5581 (at most 2.5) at ss temp=-40.0 vdd=1.08

access_ff_hot_low (exit 1):

- read_bitline_swing, missed on the schematic: 3.78765 (at most 2.5) at ff temp=125.0 vdd=1.08

access_ff_hot_high (exit 1):

- read_bitline_swing, missed on the schematic: 3.57632 (at most 2.5) at ff temp=125.0 vdd=1.32

access_sf_hot_low (exit 1):

- read_bitline_swing, missed on the schematic: 3.20549 (at most 2.5) at sf temp=125.0 vdd=1.08

access_fs_cold_low (exit 1):

- read_split_nominal_min, missed on the schematic: 55.617 mV (at least 100) at fs temp=-40.0 vdd=1.08
- read_bitline_swing, missed on the schematic: 18.1613 (at most 2.5) at fs temp=-40.0 vdd=1.08

Runs
----

CPU time is that of signoff and of every ngspice run below it, and wall time that of the
whole command. Layout is the start of the SHA-256 of ``build/layout/slice.gds`` as the
extracted runs found it.

===========================  ========  ===============  ========  =======  ========  ====
Run                          Commit    Netlist          Layout    CPU (s)  Wall (s)  Exit
===========================  ========  ===============  ========  =======  ========  ====
weakread_ss_cold_low         db6cbef   extracted slice  5199cc25  706      707       0
weakread_ff_hot_low          db6cbef   extracted slice  5199cc25  459      460       0
weakread_ff_hot_high         db6cbef   extracted slice  5199cc25  459      459       0
weakread_sf_hot_low          db6cbef+  extracted slice  5199cc25  1799     1798      0
weakread_fs_cold_low         db6cbef+  extracted slice  5199cc25  478      478       1
access_ss_cold_low           db6cbef+  extracted slice  5199cc25  447      447       1
access_ff_hot_low            db6cbef+  extracted slice  5199cc25  235      236       1
access_ff_hot_high           db6cbef+  extracted slice  5199cc25  241      241       1
access_sf_hot_low            db6cbef+  extracted slice  5199cc25  249      250       1
access_fs_cold_low           db6cbef+  extracted slice  5199cc25  243      243       1
sense_ss_cold_low            03613c8   schematic        -         164      166       0
sense_ff_hot_low             03613c8   schematic        -         146      148       0
sense_ff_hot_high            03613c8   schematic        -         146      147       0
sense_sf_hot_low             03613c8   schematic        -         141      142       0
sense_fs_cold_low            03613c8   schematic        -         152      154       0
ncurve_ss_cold_low           03613c8   schematic        -         18       20        0
ncurve_ff_hot_low            03613c8   schematic        -         18       20        0
ncurve_ff_hot_high           03613c8   schematic        -         19       21        0
ncurve_sf_hot_low            03613c8   schematic        -         21       22        0
ncurve_fs_cold_low           03613c8   schematic        -         20       22        0
slice_ss_cold_low            03613c8   schematic        -         15       15        0
slice_ff_hot_low             03613c8   schematic        -         18       17        0
slice_ff_hot_high            03613c8   schematic        -         16       16        0
slice_sf_hot_low             03613c8   schematic        -         14       13        0
slice_fs_cold_low            03613c8   schematic        -         14       14        0
slice_extracted_ss_cold_low  03613c8   extracted slice  5199cc25  17       17        0
slice_extracted_ff_hot_low   03613c8   extracted slice  5199cc25  17       17        0
slice_extracted_ff_hot_high  03613c8   extracted slice  5199cc25  16       16        0
slice_extracted_sf_hot_low   03613c8   extracted slice  5199cc25  14       14        0
slice_extracted_fs_cold_low  03613c8   extracted slice  5199cc25  14       14        0
===========================  ========  ===============  ========  =======  ========  ====

The commands, in the same order::

   signoff sim signoff/passram.toml weakread --corner ss --at temp=-40 --at vdd=1.08 -j 1 --out build/crossings/runs/weakread_ss_cold_low
   signoff sim signoff/passram.toml weakread --corner ff --at temp=125 --at vdd=1.08 -j 1 --out build/crossings/runs/weakread_ff_hot_low
   signoff sim signoff/passram.toml weakread --corner ff --at temp=125 --at vdd=1.32 -j 1 --out build/crossings/runs/weakread_ff_hot_high
   signoff sim signoff/passram.toml weakread --corner sf --at temp=125 --at vdd=1.08 -j 1 --out build/crossings/runs/weakread_sf_hot_low
   signoff sim signoff/passram.toml weakread --corner fs --at temp=-40 --at vdd=1.08 -j 1 --out build/crossings/runs/weakread_fs_cold_low
   signoff sim signoff/passram.toml access --corner ss --at temp=-40 --at vdd=1.08 -j 1 --out build/crossings/runs/access_ss_cold_low
   signoff sim signoff/passram.toml access --corner ff --at temp=125 --at vdd=1.08 -j 1 --out build/crossings/runs/access_ff_hot_low
   signoff sim signoff/passram.toml access --corner ff --at temp=125 --at vdd=1.32 -j 1 --out build/crossings/runs/access_ff_hot_high
   signoff sim signoff/passram.toml access --corner sf --at temp=125 --at vdd=1.08 -j 1 --out build/crossings/runs/access_sf_hot_low
   signoff sim signoff/passram.toml access --corner fs --at temp=-40 --at vdd=1.08 -j 1 --out build/crossings/runs/access_fs_cold_low
   signoff sim signoff/passram.toml sense --corner ss --at temp=-40 --at vdd=1.08 -j 1 --out build/crossings/runs/sense_ss_cold_low
   signoff sim signoff/passram.toml sense --corner ff --at temp=125 --at vdd=1.08 -j 1 --out build/crossings/runs/sense_ff_hot_low
   signoff sim signoff/passram.toml sense --corner ff --at temp=125 --at vdd=1.32 -j 1 --out build/crossings/runs/sense_ff_hot_high
   signoff sim signoff/passram.toml sense --corner sf --at temp=125 --at vdd=1.08 -j 1 --out build/crossings/runs/sense_sf_hot_low
   signoff sim signoff/passram.toml sense --corner fs --at temp=-40 --at vdd=1.08 -j 1 --out build/crossings/runs/sense_fs_cold_low
   signoff sim signoff/passram.toml ncurve --corner ss --at temp=-40 --at vdd=1.08 -j 1 --out build/crossings/runs/ncurve_ss_cold_low
   signoff sim signoff/passram.toml ncurve --corner ff --at temp=125 --at vdd=1.08 -j 1 --out build/crossings/runs/ncurve_ff_hot_low
   signoff sim signoff/passram.toml ncurve --corner ff --at temp=125 --at vdd=1.32 -j 1 --out build/crossings/runs/ncurve_ff_hot_high
   signoff sim signoff/passram.toml ncurve --corner sf --at temp=125 --at vdd=1.08 -j 1 --out build/crossings/runs/ncurve_sf_hot_low
   signoff sim signoff/passram.toml ncurve --corner fs --at temp=-40 --at vdd=1.08 -j 1 --out build/crossings/runs/ncurve_fs_cold_low
   signoff sim signoff/column_slice.toml slice --corner ss --at temp=-40 --at vdd=1.08 -j 1 --out build/crossings/runs/slice_ss_cold_low --schematic
   signoff sim signoff/column_slice.toml slice --corner ff --at temp=125 --at vdd=1.08 -j 1 --out build/crossings/runs/slice_ff_hot_low --schematic
   signoff sim signoff/column_slice.toml slice --corner ff --at temp=125 --at vdd=1.32 -j 1 --out build/crossings/runs/slice_ff_hot_high --schematic
   signoff sim signoff/column_slice.toml slice --corner sf --at temp=125 --at vdd=1.08 -j 1 --out build/crossings/runs/slice_sf_hot_low --schematic
   signoff sim signoff/column_slice.toml slice --corner fs --at temp=-40 --at vdd=1.08 -j 1 --out build/crossings/runs/slice_fs_cold_low --schematic
   signoff sim signoff/column_slice.toml slice --corner ss --at temp=-40 --at vdd=1.08 -j 1 --out build/crossings/runs/slice_extracted_ss_cold_low
   signoff sim signoff/column_slice.toml slice --corner ff --at temp=125 --at vdd=1.08 -j 1 --out build/crossings/runs/slice_extracted_ff_hot_low
   signoff sim signoff/column_slice.toml slice --corner ff --at temp=125 --at vdd=1.32 -j 1 --out build/crossings/runs/slice_extracted_ff_hot_high
   signoff sim signoff/column_slice.toml slice --corner sf --at temp=125 --at vdd=1.08 -j 1 --out build/crossings/runs/slice_extracted_sf_hot_low
   signoff sim signoff/column_slice.toml slice --corner fs --at temp=-40 --at vdd=1.08 -j 1 --out build/crossings/runs/slice_extracted_fs_cold_low

Uncommitted edits at db6cbef+ (runs weakread_sf_hot_low, weakread_fs_cold_low, access_ss_cold_low, access_ff_hot_low, access_ff_hot_high, access_sf_hot_low, access_fs_cold_low): doc/failures/extracted_slice_names.rst, doc/weak_cells.rst.

All printed figures
-------------------

Every figure that each run printed, as ``signoff sim`` summarised it (a range and sigma
over the samples of a mismatch run).

weakread at ss_cold_low::

   cell_nominal_a=3.4993e-05, cell_shift_a=-1.0077e-05, worst_pul_mv=-0, worst_pdl_mv=13.21,
   worst_pgl_mv=109.3, worst_pur_mv=-0, worst_pdr_mv=-0, worst_pgr_mv=-0,
   weak_read0_split_mv=103.18, weak_read1_split_mv=100.4, weak_split_mv=100.4, weak_read_errors=0

weakread at ff_hot_low::

   cell_nominal_a=5.3326e-05, cell_shift_a=-9.6663e-06, worst_pul_mv=-0.005215, worst_pdl_mv=11.81,
   worst_pgl_mv=109.8, worst_pur_mv=0.005215, worst_pdr_mv=-0.08541, worst_pgr_mv=-0,
   weak_read0_split_mv=182.87, weak_read1_split_mv=182.54, weak_split_mv=182.54, weak_read_errors=0

weakread at ff_hot_high::

   cell_nominal_a=8.3492e-05, cell_shift_a=-1.0813e-05, worst_pul_mv=-0.004662, worst_pdl_mv=8.682,
   worst_pgl_mv=110.7, worst_pur_mv=0.004662, worst_pdr_mv=-0.1026, worst_pgr_mv=-0,
   weak_read0_split_mv=232.14, weak_read1_split_mv=231.79, weak_split_mv=231.79, weak_read_errors=0

weakread at sf_hot_low::

   cell_nominal_a=3.7514e-05, cell_shift_a=-8.2777e-06, worst_pul_mv=-0, worst_pdl_mv=11.63,
   worst_pgl_mv=109.9, worst_pur_mv=-0, worst_pdr_mv=-0.003117, worst_pgr_mv=-0,
   weak_read0_split_mv=173.86, weak_read1_split_mv=174.06, weak_split_mv=173.86, weak_read_errors=0

weakread at fs_cold_low::

   cell_nominal_a=5.2897e-05, cell_shift_a=-1.2145e-05, worst_pul_mv=-0, worst_pdl_mv=13.82,
   worst_pgl_mv=109.1, worst_pur_mv=-0, worst_pdr_mv=-0, worst_pgr_mv=-0, weak_read0_split_mv=75.59,
   weak_read1_split_mv=70.56, weak_split_mv=70.56, weak_read_errors=0

access at ss_cold_low::

   vdd_level=1.08, clk1=1.3028e-08, clk3=2.9028e-08, clk5=4.5028e-08, q1=1.4679e-08, q3=3.0587e-08,
   q5=4.6661e-08, access_ns=1.6513, access_read0_ns=1.5588, access_read1_ns=1.6513, level1=1.0807,
   level3=1.6097e-08, level5=1.0807, read_errors=0, sae1=1.4132e-08, sae3=3.0132e-08,
   sae5=4.6133e-08, sbl1=1.1186, sblb1=1.0412, sbl3=1.0059, sblb3=1.1198, sbl5=1.1172, sblb5=1.0057,
   split_min_mv=77.368, split_max_mv=113.87, wloff1=1.4314e-08, wloff3=3.0315e-08,
   wloff5=4.6315e-08, blb_off1=0.18577, bl_off3=0.21304 and 15 more

access at ff_hot_low::

   vdd_level=1.08, clk1=1.3028e-08, clk3=2.9028e-08, clk5=4.5028e-08, q1=1.4054e-08, q3=3.0023e-08,
   q5=4.6053e-08, access_ns=1.0263, access_read0_ns=0.99508, access_read1_ns=1.0263, level1=1.0795,
   level3=0.00036551, level5=1.0795, read_errors=0, sae1=1.3725e-08, sae3=2.9725e-08,
   sae5=4.5725e-08, sbl1=1.0962, sblb1=0.88088, sbl3=0.88573, sblb3=1.0972, sbl5=1.0966,
   sblb5=0.88562, split_min_mv=211, split_max_mv=215.3, wloff1=1.3853e-08, wloff3=2.9852e-08,
   wloff5=4.5853e-08, blb_off1=0.28322, bl_off3=0.28886 and 15 more

access at ff_hot_high::

   vdd_level=1.32, clk1=1.3028e-08, clk3=2.9028e-08, clk5=4.5028e-08, q1=1.3771e-08, q3=2.9749e-08,
   q5=4.5771e-08, access_ns=0.74293, access_read0_ns=0.72055, access_read1_ns=0.74293, level1=1.319,
   level3=0.00037801, level5=1.319, read_errors=0, sae1=1.3533e-08, sae3=2.9533e-08,
   sae5=4.5533e-08, sbl1=1.3273, sblb1=1.0621, sbl3=1.069, sblb3=1.3291, sbl5=1.3279, sblb5=1.0682,
   split_min_mv=259.67, split_max_mv=265.24, wloff1=1.3626e-08, wloff3=2.9626e-08,
   wloff5=4.5626e-08, blb_off1=0.39425, bl_off3=0.40037 and 15 more

access at sf_hot_low::

   vdd_level=1.08, clk1=1.3028e-08, clk3=2.9028e-08, clk5=4.5028e-08, q1=1.4296e-08, q3=3.0267e-08,
   q5=4.6293e-08, access_ns=1.2684, access_read0_ns=1.2395, access_read1_ns=1.2684, level1=1.0811,
   level3=0.00018469, level5=1.0811, read_errors=0, sae1=1.3892e-08, sae3=2.9892e-08,
   sae5=4.5892e-08, sbl1=1.0996, sblb1=0.8824, sbl3=0.88664, sblb3=1.1009, sbl5=1.1008,
   sblb5=0.88595, split_min_mv=214.3, split_max_mv=217.18, wloff1=1.4047e-08, wloff3=3.0048e-08,
   wloff5=4.6048e-08, blb_off1=0.39271, bl_off3=0.39852 and 15 more

access at fs_cold_low::

   vdd_level=1.08, clk1=1.3028e-08, clk3=2.9028e-08, clk5=4.5028e-08, q1=1.4367e-08, q3=3.0272e-08,
   q5=4.6352e-08, access_ns=1.3388, access_read0_ns=1.2445, access_read1_ns=1.3388, level1=1.0802,
   level3=1.7675e-07, level5=1.0802, read_errors=0, sae1=1.3913e-08, sae3=2.9913e-08,
   sae5=4.5913e-08, sbl1=1.1163, sblb1=1.0607, sbl3=1.0344, sblb3=1.1166, sbl5=1.1148, sblb5=1.0376,
   split_min_mv=55.617, split_max_mv=82.157, wloff1=1.4063e-08, wloff3=3.0063e-08,
   wloff5=4.6063e-08, blb_off1=0.069921, bl_off3=0.080614 and 15 more

sense at ss_cold_low::

   t_sae=1.1293e-09..1.1294e-09(sigma 2.59e-14), v_sbl=1.1069..1.1794(sigma 0.0186),
   v_sblb=1.1059..1.1796(sigma 0.0185), t_fall=1.3415e-09..1.3775e-09(sigma 7.65e-12),
   offset_mv=-14.884..11.181(sigma 5.83), decide_ps=212.19..248.16(sigma 7.64)

sense at ff_hot_low::

   t_sae=1.1302e-09..1.1304e-09(sigma 4.69e-14), v_sbl=1.079..1.1553(sigma 0.0185),
   v_sblb=1.0764..1.1544(sigma 0.0183), t_fall=1.232e-09..1.2411e-09(sigma 2.28e-12),
   offset_mv=-18.625..17.047(sigma 8.31), decide_ps=101.74..110.75(sigma 2.3)

sense at ff_hot_high::

   t_sae=1.1307e-09..1.1309e-09(sigma 5.22e-14), v_sbl=1.3013..1.3839(sigma 0.019),
   v_sblb=1.2981..1.3826(sigma 0.0188), t_fall=1.206e-09..1.2121e-09(sigma 1.59e-12),
   offset_mv=-23.492..21.844(sigma 9.64), decide_ps=75.114..81.323(sigma 1.62)

sense at sf_hot_low::

   t_sae=1.1298e-09..1.1299e-09(sigma 3.67e-14), v_sbl=1.0925..1.1661(sigma 0.0184),
   v_sblb=1.0905..1.1659(sigma 0.0182), t_fall=1.276e-09..1.2943e-09(sigma 4.2e-12),
   offset_mv=-14.412..13.412(sigma 7.05), decide_ps=146.16..164.51(sigma 4.21)

sense at fs_cold_low::

   t_sae=1.1296e-09..1.1298e-09(sigma 3.68e-14), v_sbl=1.1048..1.1777(sigma 0.0185),
   v_sblb=1.1031..1.1778(sigma 0.0184), t_fall=1.2571e-09..1.2734e-09(sigma 3.44e-12),
   offset_mv=-15.168..11.957(sigma 6.11), decide_ps=127.43..143.64(sigma 3.45)

ncurve at ss_cold_low::

   va=0.069629..0.10786(sigma 0.0096), vb=0.48105..0.57102(sigma 0.0195), vc=1.08,
   svnm=0.38408..0.49831(sigma 0.0232), sinm=6.9224e-05..8.9969e-05(sigma 5.22e-06),
   wtv=0.50898..0.59895(sigma 0.0195), wti=-1.138e-05..-6.955e-06(sigma 1.12e-06),
   spnm=1.7691e-05..2.6731e-05(sigma 2.24e-06), wtp=-3.8497e-06..-1.7941e-06(sigma 5.16e-07),
   iread=2.8729e-05..3.9702e-05(sigma 2.67e-06), va_q=0.072488..0.10318(sigma 0.00803),
   vb_q=0.49107..0.56475(sigma 0.018), vc_q=1.08, svnm_q=0.38845..0.48196(sigma 0.0221),
   sinm_q=6.996e-05..8.6336e-05(sigma 4.61e-06), wtv_q=0.51525..0.58893(sigma 0.018),
   wti_q=-1.1395e-05..-7.2014e-06(sigma 1.11e-06), spnm_q=1.8777e-05..2.6328e-05(sigma 2.08e-06),
   wtp_q=-3.8289e-06..-1.9111e-06(sigma 5.09e-07), iread_q=3.0409e-05..3.9246e-05(sigma 2.28e-06)

ncurve at ff_hot_low::

   va=0.11864..0.16158(sigma 0.00983), vb=0.47859..0.59565(sigma 0.0286),
   vc=1.0791..1.0798(sigma 0.000172), svnm=0.33396..0.47125(sigma 0.0331),
   sinm=6.3807e-05..8.4699e-05(sigma 5.65e-06), wtv=0.48369..0.60116(sigma 0.0287),
   wti=-1.8868e-05..-1.355e-05(sigma 1.31e-06), spnm=1.3249e-05..2.1518e-05(sigma 2.17e-06),
   wtp=-7.5613e-06..-4.3937e-06(sigma 8.07e-07), iread=4.712e-05..5.7865e-05(sigma 2.66e-06),
   va_q=0.12193..0.15158(sigma 0.00764), vb_q=0.48062..0.59362(sigma 0.0294),
   vc_q=1.0792..1.0798(sigma 0.000165), svnm_q=0.32904..0.46137(sigma 0.0339),
   sinm_q=6.726e-05..8.506e-05(sigma 5.39e-06), wtv_q=0.48555..0.5991(sigma 0.0295),
   wti_q=-1.792e-05..-1.3526e-05(sigma 1.22e-06), spnm_q=1.4108e-05..2.1762e-05(sigma 2.23e-06),
   wtp_q=-7.2728e-06..-4.319e-06(sigma 7.88e-07), iread_q=4.8856e-05..5.7567e-05(sigma 2.3e-06)

ncurve at ff_hot_high::

   va=0.14778..0.18977(sigma 0.00917), vb=0.58627..0.706(sigma 0.0308),
   vc=1.3186..1.3197(sigma 0.000269), svnm=0.41402..0.55108(sigma 0.0355),
   sinm=9.5343e-05..0.00012132(sigma 7.17e-06), wtv=0.61297..0.73332(sigma 0.031),
   wti=-3.1516e-05..-2.4276e-05(sigma 1.79e-06), spnm=2.3674e-05..3.6012e-05(sigma 3.37e-06),
   wtp=-1.548e-05..-1.0096e-05(sigma 1.43e-06), iread=7.4825e-05..8.8652e-05(sigma 3.26e-06),
   va_q=0.14952..0.18039(sigma 0.00718), vb_q=0.58461..0.70898(sigma 0.0324),
   vc_q=1.3187..1.3197(sigma 0.000267), svnm_q=0.40599..0.54609(sigma 0.0366),
   sinm_q=0.00010001..0.00012525(sigma 6.9e-06), wtv_q=0.61028..0.73493(sigma 0.0326),
   wti_q=-3.0371e-05..-2.4423e-05(sigma 1.71e-06), spnm_q=2.5016e-05..3.7398e-05(sigma 3.45e-06),
   wtp_q=-1.5243e-05..-9.8719e-06(sigma 1.45e-06), iread_q=7.8206e-05..8.9493e-05(sigma 2.87e-06)

ncurve at sf_hot_low::

   va=0.090894..0.13064(sigma 0.00941), vb=0.50535..0.57619(sigma 0.0181),
   vc=1.0799..1.08(sigma 9.37e-06), svnm=0.38889..0.48074(sigma 0.0212),
   sinm=6.2137e-05..7.9605e-05(sigma 4.44e-06), wtv=0.50378..0.57464(sigma 0.0181),
   wti=-1.686e-05..-1.2201e-05(sigma 1.17e-06), spnm=1.5873e-05..2.3398e-05(sigma 1.92e-06),
   wtp=-6.5783e-06..-4.068e-06(sigma 6.03e-07), iread=3.2238e-05..4.1366e-05(sigma 2.25e-06),
   va_q=0.093821..0.12254(sigma 0.0075), vb_q=0.51089..0.58207(sigma 0.0182),
   vc_q=1.08..1.08(sigma 9.64e-06), svnm_q=0.39227..0.47775(sigma 0.0221),
   sinm_q=6.4504e-05..7.8355e-05(sigma 4.02e-06), wtv_q=0.49789..0.56909(sigma 0.0182),
   wti_q=-1.5975e-05..-1.2109e-05(sigma 1.08e-06), spnm_q=1.6874e-05..2.3551e-05(sigma 1.89e-06),
   wtp_q=-5.9827e-06..-4.0067e-06(sigma 5.71e-07), iread_q=3.3721e-05..4.112e-05(sigma 1.95e-06)

ncurve at fs_cold_low::

   va=0.093484..0.13469(sigma 0.0099), vb=0.45066..0.62032(sigma 0.0425), vc=1.08,
   svnm=0.32939..0.52216(sigma 0.0479), sinm=8.6852e-05..0.00011373(sigma 6.71e-06),
   wtv=0.45968..0.62934(sigma 0.0425), wti=-1.2848e-05..-8.1068e-06(sigma 1.21e-06),
   spnm=1.8026e-05..2.8165e-05(sigma 2.58e-06), wtp=-4.5833e-06..-2.1956e-06(sigma 6.22e-07),
   iread=4.5303e-05..5.8698e-05(sigma 3.23e-06), va_q=0.097001..0.12836(sigma 0.00811),
   vb_q=0.45893..0.61228(sigma 0.0421), vc_q=1.08, svnm_q=0.33056..0.50431(sigma 0.047),
   sinm_q=8.9948e-05..0.00011137(sigma 6.13e-06), wtv_q=0.46771..0.62107(sigma 0.0421),
   wti_q=-1.2591e-05..-8.3927e-06(sigma 1.18e-06), spnm_q=1.8902e-05..2.8278e-05(sigma 2.53e-06),
   wtp_q=-4.5259e-06..-2.3253e-06(sigma 6.13e-07), iread_q=4.7259e-05..5.8069e-05(sigma 2.77e-06)

slice at ss_cold_low::

   row0_start1=1.0629e-08, row15_start1=1.0056e-08, q_start1=2.7831e-08, row15_written1=1.08,
   sae1=4.3795e-09, sbl1=1.1525, sblb1=1.0587, out1=1.0462, outb1=0.067158, q1=1.0931,
   row15_written1_v=1.08, row0_start0=1.08, row15_start0=1.08, q_start0=1.08,
   row15_written0=-1.1109e-09, sae0=4.3795e-09, sbl0=1.0586, sblb0=1.1525, out0=0.065237,
   outb0=1.0463, q0=-0.0002529, row15_written0_v=-1.1109e-09, split_read1_mv=93.786,
   split_read0_mv=93.863, split_mv=93.786, read_errors=0

slice at ff_hot_low::

   row0_start1=9.8247e-06, row15_start1=9.8254e-06, q_start1=0.00027257, row15_written1=1.08,
   sae1=4.3643e-09, sbl1=1.1311, sblb1=0.94421, out1=1.0772, outb1=0.0041141, q1=1.0945,
   row15_written1_v=1.08, row0_start0=1.08, row15_start0=1.08, q_start0=1.0796,
   row15_written0=9.8127e-06, sae0=4.3643e-09, sbl0=0.94424, sblb0=1.1311, out0=0.0040236,
   outb0=1.0773, q0=-0.0004041, row15_written0_v=9.8128e-06, split_read1_mv=186.87,
   split_read0_mv=186.88, split_mv=186.87, read_errors=0

slice at ff_hot_high::

   row0_start1=8.9777e-06, row15_start1=8.9787e-06, q_start1=0.00030063, row15_written1=1.32,
   sae1=4.3581e-09, sbl1=1.3686, sblb1=1.0581, out1=1.32, outb1=-2.6037e-05, q1=1.3323,
   row15_written1_v=1.32, row0_start0=1.32, row15_start0=1.32, q_start0=1.3196,
   row15_written0=8.9659e-06, sae0=4.3581e-09, sbl0=1.058, sblb0=1.3685, out0=-3.2749e-05,
   outb0=1.32, q0=-4.5388e-05, row15_written0_v=8.9659e-06, split_read1_mv=310.55,
   split_read0_mv=310.52, split_mv=310.52, read_errors=0

slice at sf_hot_low::

   row0_start1=1.9929e-06, row15_start1=1.992e-06, q_start1=0.00012934, row15_written1=1.08,
   sae1=4.3669e-09, sbl1=1.1425, sblb1=1.0134, out1=1.0703, outb1=0.017662, q1=1.0968,
   row15_written1_v=1.08, row0_start0=1.08, row15_start0=1.08, q_start0=1.08,
   row15_written0=1.9821e-06, sae0=4.3669e-09, sbl0=1.0134, sblb0=1.1424, out0=0.017714,
   outb0=1.0703, q0=-0.0012065, row15_written0_v=1.9821e-06, split_read1_mv=129.08,
   split_read0_mv=129.01, split_mv=129.01, read_errors=0

slice at fs_cold_low::

   row0_start1=1.768e-08, row15_start1=1.7164e-08, q_start1=1.5926e-07, row15_written1=1.08,
   sae1=4.3754e-09, sbl1=1.1487, sblb1=1.0022, out1=1.0749, outb1=0.0075717, q1=1.091,
   row15_written1_v=1.08, row0_start0=1.08, row15_start0=1.08, q_start0=1.08,
   row15_written0=7.5099e-09, sae0=4.3754e-09, sbl0=1.0021, sblb0=1.1486, out0=0.0076665,
   outb0=1.0749, q0=-6.5979e-05, row15_written0_v=7.5099e-09, split_read1_mv=146.54,
   split_read0_mv=146.52, split_mv=146.52, read_errors=0

slice_extracted at ss_cold_low::

   row0_start1=-1.1324e-07, row15_start1=-1.1397e-07, q_start1=5.35e-09, row15_written1=1.08,
   sae1=4.3819e-09, sbl1=1.1256, sblb1=1.0756, out1=1.0668, outb1=0.015732, q1=1.0936,
   row15_written1_v=1.08, row0_start0=1.08, row15_start0=1.08, q_start0=1.08,
   row15_written0=-8.3743e-07, sae0=4.3819e-09, sbl0=1.0746, sblb0=1.1265, out0=0.012439,
   outb0=1.0702, q0=-0.00027468, row15_written0_v=-8.3743e-07, split_read1_mv=50.057,
   split_read0_mv=51.839, split_mv=50.057, read_errors=0

slice_extracted at ff_hot_low::

   row0_start1=9.0388e-06, row15_start1=9.0394e-06, q_start1=0.00027253, row15_written1=1.08,
   sae1=4.3657e-09, sbl1=1.1125, sblb1=0.99492, out1=1.0785, outb1=0.0019442, q1=1.0946,
   row15_written1_v=1.08, row0_start0=1.08, row15_start0=1.08, q_start0=1.0796,
   row15_written0=9.6672e-06, sae0=4.3657e-09, sbl0=0.9949, sblb0=1.1133, out0=0.0019934,
   outb0=1.0784, q0=-0.0004377, row15_written0_v=9.6672e-06, split_read1_mv=117.61,
   split_read0_mv=118.39, split_mv=117.61, read_errors=0

slice_extracted at ff_hot_high::

   row0_start1=7.3218e-06, row15_start1=7.3222e-06, q_start1=0.0003005, row15_written1=1.32,
   sae1=4.3591e-09, sbl1=1.3511, sblb1=1.1489, out1=1.32, outb1=-6.0304e-05, q1=1.3325,
   row15_written1_v=1.32, row0_start0=1.32, row15_start0=1.32, q_start0=1.3196,
   row15_written0=8.5415e-06, sae0=4.3591e-09, sbl0=1.1497, sblb0=1.352, out0=-0.00010792,
   outb0=1.3201, q0=-6.0733e-05, row15_written0_v=8.5415e-06, split_read1_mv=202.27,
   split_read0_mv=202.3, split_mv=202.27, read_errors=0

slice_extracted at sf_hot_low::

   row0_start1=1.5273e-06, row15_start1=1.5262e-06, q_start1=0.00012931, row15_written1=1.08,
   sae1=4.3687e-09, sbl1=1.1187, sblb1=1.0418, out1=1.0744, outb1=0.0083502, q1=1.0972,
   row15_written1_v=1.08, row0_start0=1.08, row15_start0=1.08, q_start0=1.08,
   row15_written0=2.0204e-06, sae0=4.3687e-09, sbl0=1.0419, sblb0=1.1196, out0=0.0083076,
   outb0=1.0744, q0=-0.0012583, row15_written0_v=2.0204e-06, split_read1_mv=76.935,
   split_read0_mv=77.769, split_mv=76.935, read_errors=0

slice_extracted at fs_cold_low::

   row0_start1=-1.6702e-07, row15_start1=-1.6765e-07, q_start1=1.3051e-07, row15_written1=1.08,
   sae1=4.3776e-09, sbl1=1.1223, sblb1=1.0339, out1=1.0787, outb1=0.0016054, q1=1.0914,
   row15_written1_v=1.08, row0_start0=1.08, row15_start0=1.08, q_start0=1.08,
   row15_written0=-2.1021e-07, sae0=4.3776e-09, sbl0=1.033, sblb0=1.1232, out0=0.0014767,
   outb0=1.0789, q0=-7.1507e-05, row15_written0_v=-2.102e-07, split_read1_mv=88.465,
   split_read0_mv=90.275, split_mv=88.465, read_errors=0
