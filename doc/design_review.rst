Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases through it. A second reading of the plan added cases
C1 to C4, a reading of the plan for the drawn slice and the CI budget added
V1 to V8, a review of the first circuit added D1 to D4, and a review of the drawn slice, the model and the CI cost added E1 to E5, and a review of the third landing and of the plan for CI's finish added G1 to G5 and H1 to H5, and a review of the plan for retention and CI added T1 to T5. Each row gives the failing case, its severity, the fix that is now
in the design, and the bench or test that covers it with its result. Results
name their run. "Schematic" means the transistor netlists of ``netlist/``
with estimated wire loads, simulated by ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - The access latch was reset only by SAE, so the macro hung after the
       first write and a latch that powered up set was never cleared.
     - serious
     - END, from the replica detect on every access, clears the access flop
       asynchronously. SAE is RDONE on reads, through its own buffer.
     - macro bench at tt (writes then reads, row write_read_typical); the
       powerup bench ramps the supplies with the flop pushed to power up set
       (row powerup_flop_clear) and reads correctly afterwards (row
       powerup_read_data). Since commit 48cd2bc, in the CI run of that commit
       (extracted slice): ACCESS was at most 0.6 mV 2.5 ns after the ramp at
       every corner and every read was right. Earlier result: Met at every corner (CI run of commit 2660367, schematic): the macro bench read 512 of 512 bits back without error at tt, ss, ff, sf and fs; ACCESS was at most 0.11 mV 2.5 ns after the start (limit 0.1 V) and every read of the access sequence was right.
   * - R2
     - The write window was as short as a read, so a weak cell was not
       flipped and precharge could return before the wordline fell.
     - serious
     - END on a write waits for RDONE delayed by a write extension. The write
       pulse and WSEL are held until the far end of the dummy wordline is
       low, and precharge returns only after WSEL is off.
     - access bench, write_margin_ns, the time from the cell flipping to the
       wordline falling (row write_before_wordline_off, at least 0.1 ns).
       Met (CI run of commit 2660367, schematic): the cell flipped 0.713 ns (tt), 1.187 (ss), 0.472 (ff), 0.768 (sf) and 0.996 ns (fs) before the wordline fell.
   * - R3
     - RBL carried less load than a bitline and RWL led the real wordline, so
       the split at SAE did not track the column.
     - serious
     - RBL carries a read PMOS held on with the sense input load behind it
       and a write mux drain. RWL is driven by copies of the PA gate and row
       driver into 32 access-gate loads, with the replica cells at its end.
     - access bench, split at SBL/SBLB when SAE rises (rows
       read_split_nominal_min and _max). Met (CI run of commit 2660367, schematic): the split ran from 145.5 mV (fs) to 290.5 mV (ff); tt 200.7 to 209.0, ss 193.8 to 200.1, sf 234.2 to 236.5 mV.
   * - R4
     - Precharge returned while the read mux was open and the sense
       amplifier was still deciding.
     - serious
     - The read mux closes at RDONE. The precharge hold is cleared only when
       ACCESS and RWL are low and all four done gates have fired (or a
       timeout after RWL falls).
     - access bench, precharge_after_done_ps (row sense_before_precharge) and
       sense_done_ps. Met (CI run of commit 2660367, schematic): PCH_N fell, turning precharge back on, 1078 ps after bit 0's done gate fired at ss, and at least 457 ps after it (ff) at every corner; bit 0's done gate fired 301 ps after SAE at ss.
   * - R5
     - The N-curve extractor would refuse the bench's own curves, because C
       lies at the end of a sweep that stops at the supply.
     - serious
     - The sweep runs from -0.1 V to the supply plus 0.1 V.
     - tests/test_ncurve.py (crossing on and next to the last sample); the
       ncurve bench found three crossings in every sample. Met: the tests pass in CI, and in the CI run of commit 2660367 (schematic) every one of the 30 samples at each of the five corners gave three crossings and its figures.
   * - R6
     - The whole-macro run is longer than a run's default time-out.
     - serious
     - A 16-cycle run was timed first, the gates are our own compact ones,
       and the macro bench's ``minutes`` is set from the measured time.
     - README, macro CPU time. Measured, aim missed: the 16-cycle run took 245 CPU s at tt (make macro16, schematic); the full run took 56 to 63 minutes of wall time a corner, with the CPU time within 2 % of it, in the CI run of commit 2660367, against the aim of 25 CPU minutes. The bench's ``minutes`` is 90.
   * - R7
     - CI would take too long, and faults on macro rows would rerun the
       macro at every corner.
     - serious
     - No fault targets a macro or mismatch row.
     - wall time of .ci/run, recorded in the README. Measured: ``make test`` took 81 minutes (4836 s) in the CI run of commit 2660367, against the 30 minutes CI aims at; the macro runs set the length.
   * - R8
     - The split reaches the sense amplifier through the read PMOS, smaller
       than on the bitline.
     - moderate
     - The split is budgeted and measured at SBL/SBLB.
     - as R3
   * - R9
     - Reading the value already on Q gives no edge or an early one.
     - moderate
     - The access sequence makes every read move Q to the other rail, the
       last crossing before the next edge is taken, and a missing measure
       voids the run.
     - access bench. Met (CI run of commit 2660367, schematic): both reads are measured at every corner and the worse is taken; read of 0 and read of 1 at tt 1.015 and 1.062 ns, at ss 1.627 and 1.695 ns.
   * - R10
     - Judging each sample on the worse half makes mean minus 4 sigma
       lenient.
     - moderate
     - One fixed half (QB swept) is judged, the other printed beside it.
     - ncurve bench. Run (CI run of commit 2660367, schematic): SVNM mean - 4 sigma of the judged half 0.351 V (tt), 0.299 (ss), 0.394 (ff), 0.401 (sf), 0.186 V (fs), all above 0.12 V.
   * - R11
     - Latches transparent while CLK is low opened while the wordline was up
       after a short clock high time.
     - moderate
     - The input latches open only while CLK, ACCESS, RDONE and the
       precharge hold are all low.
     - short-clock cycles, clock high time 0.5 ns (row short_clock_read_data),
       the shortclock bench until commit 70335f0 and since then four cycles
       after the access bench's own in the same run.
       Met (CI run of commit 2660367, schematic): no wrong read at any corner; access time at ss 1.700 ns.
   * - R12
     - A threshold-only model would not match the mismatch run.
     - moderate
     - The model adds mobility, width and length terms.
     - model bench, printed beside each other (CI run of commit ed50861,
       model on the schematic cell). SVNM sigma with all terms 27.3 mV
       (tt), 26.7 (ss), 28.1 (ff), 15.6 (sf), 53.2 mV (fs), threshold only
       26.1, 25.9, 26.3, 14.5, 51.2 mV; WTV sigma 23.6, 22.7, 24.5, 12.4,
       48.4 mV, threshold only 22.8, 22.2, 23.1, 11.6, 46.8 mV. The
       mismatch run of the same CI run gave an SVNM sigma of 29.8, 29.6, 30.2, 16.4
       and 51.4 mV and a WTV sigma of 25.9, 25.5, 26.2, 14.3 and 46.1 mV (30
       samples each, known to about 13 %). The added terms raise the sigma
       by 2 to 8 % and bring it closer to the mismatch run at every corner
       but fs, where the threshold-only figure is the closer one. The gaps
       are the goals svnm_sigma_gap_* and wtv_sigma_gap_*, printed with no
       bound.
   * - R13
     - The model's wordline-to-SAE step was taken from the near end.
     - moderate
     - Measured from the far end of the real wordline.
     - model bench (CI run of commit ed50861): the front end is the control
       block, decoders, row drivers, dummy row and replica, with WL15 loaded
       by its 16 access-gate pairs, its wire estimate and the extracted
       slice in all four bits; the step is taken at the gates of bit 3.
       WL15 to SAE 0.207 ns (tt), 0.330 (ss), 0.137 (ff), 0.259 (sf),
       0.263 ns (fs). The extraction is capacitance only, so WL15 is one
       node and the run has no wire resistance between its near and far
       ends. The model's access time is within 0.80 to 1.41 % of the
       access run of the extracted column at every corner
       (model_access_agreement, at most 10 %).
   * - R14
     - Inconsistent precharge and Q-valid numbers in the plan.
     - moderate
     - 0.5 ns after a read and 1.0 ns after a write; Q valid 0.6 ns after
       SAE at ss.
     - benches/blocks/readpath.sp, doc/sense_amp.rst. On the bench with
       real cells (run sim_rpc of commit c38b646, schematic), Q of a read of
       1 was valid 566 ps after SAE at ss against 600 ps, with a split of
       only 62 mV at SAE because the bench's SAE time is fixed, and
       precharge recovered 682 ps after a write at ss against 1.0 ns.
   * - C1
     - A write with a short clock high time ended after CLK fell, so the
       latches reopened while the wordline, driver and WSEL were still on.
     - serious
     - As R11. The hold on precharge keeps the latches closed until the
       write has fully ended.
     - short-clock cycles at every corner (row short_clock_read_data; the
       shortclock bench until commit 70335f0, the access bench's run since).
       Met (CI run of commit 2660367, schematic): no wrong read at any corner.
   * - C2
     - SBL/SBLB were never precharged, so each read started with the last
       read's split.
     - serious
     - A precharge cell on SBL/SBLB in every slice, driven by PCH_N.
     - weak-cell bench (weakread until commit 8e4e61f, then the weak bench's
       bit 0): the cell of row 15, column 0, bit 0 at its 4 sigma
       read-current-worst point, read as 0 right after a read of 1 and as 1
       right after a read of 0 (rows weak_cell_split, at least 100 mV, and
       weak_cell_read_data). Met (CI run of commit 2660367, schematic): split 188.2 mV (tt), 174.9 (ss), 263.3 (ff), 199.2 (sf), 137.8 mV (fs), the smaller of the two reads, and no wrong read; details in doc/weak_cells.rst.
   * - C3
     - Precharge waited for a sense decision that cannot happen after
       power-up with discharged bitlines.
     - serious
     - The precharge hold is also cleared by a timeout after RWL falls, longer
       than the slowest decision.
     - powerup bench, supplies from 0 V with every node discharged (row
       powerup_read_data). Met (CI run of commit 2660367, schematic): the access sequence read back without error at every corner after the supplies ramped from 0 V.
   * - C4
     - No run shows that a weak cell can be written, and the WTV rows cannot
       show it because the bitlines stay at the supply.
     - serious
     - The write extension and the write-end order of R2 give the weak cell
       its window. The weak-cell case is now a bench of its own.
     - weak-cell bench (weakwrite until commit 8e4e61f, then the weak bench's
       bit 1): the cell of row 15, column 0, bit 0 (bit 1 since 8e4e61f) at its 4 sigma
       write-worst point from the gradient of its write trip voltage, written
       0 and then 1 by the whole macro at every corner (rows weak_cell_write,
       flip before the wordline falls, and weak_cell_write_data). Met (CI run of commit 2660367, schematic): the weak cell flipped both ways, at least 0.697 ns (tt), 1.153 (ss), 0.465 (ff), 0.730 (sf) and 0.980 ns (fs) before the wordline fell, and read back right; details in doc/weak_cells.rst.
   * - V1
     - The simulation budget rested on a macro run that its levers could not
       reach, and ``make test`` took 76 to 81 minutes.
     - serious
     - The access-sequence and weak-cell benches start idle, and the
       flop-set start moved into the powerup bench (D2). The macro, access,
       shortclock, powerup, power and weak-cell benches use trapezoidal
       integration: on the 16-cycle run at tt it took 320 s against gear's
       391 s with the same 32 bits read back (runs m16_gear and a trap copy of
       its deck), and the access bench at tt gave the same figures with 23 %
       fewer iterations (7851 against 10260, runs access_tt_d1 and its trap
       copy). macro16, which no row uses, left the configuration
       (``benches/macro16.toml``, ``make macro16``).
     - README, CPU time of every bench at every corner and ``make test``'s
       wall time. Missed so far: in the CI run of commit 48cd2bc ``make test`` took 5729 s and the macro at ss did not finish within 90 minutes with trapezoidal integration (doc/failures/macro_trap_ss.rst); the macro took 55.5 to 59.7 CPU minutes at the other corners, against the 45-minute budget. In the CI run of commit ed50861 ``make test`` took 6723 s (two runs outside CI shared the machine for part of it), the macro took 60.6 to 86.6 CPU minutes, and the planted faults, which signoff runs after the rows, took 1491 s. In the CI run of commit 03afca2 ``make test`` took 7140 s (rows 5543 s, faults 1569 s), so the model now runs its whole-macro access run beside its other steps, which took it from 9.3 to 4.5 minutes of wall time at tt; the whole CI run has not been timed with that change.
   * - V2
     - A minimum-size sense pair would void the sense bench instead of
       failing it, and no model figure could fail.
     - serious
     - Belongs to the error model and its fault.
     - model bench, row model_offset_sigma (own, at most 15 mV). Met (CI run
       of commit ed50861, model on the schematic sense amplifier): 7.96 mV
       (tt), 7.86 (ss), 8.16 (ff), 7.66 (sf), 8.67 mV (fs). The sense
       bench's search brackets plus and minus 250 mV in a bounded number of
       bisection steps. The planted fault tests/faults/sense_pair.patch
       (input pair at minimum size) is caught: with it model_offset_sigma
       is 52.0 to 60.6 mV at the five corners (faults check of the same run).
   * - V3
     - Drawing the slice renames the nets that the benches set and probe.
     - serious
     - Every cell net comes from ``passram/nets.py``; ``benches/stimulus.py``
       writes the ``.ic`` files and the probed cell's name from it. The post
       step ``passram.runlog`` fails a run whose log reports an initial
       condition on a missing node. signoff rewrites names only where the
       drawn cell sits at the top of a deck (doc/failures/extracted_slice_names.rst).
     - tests/test_nets.py resolves every name against the netlists (passes).
       In the CI run of commit 48cd2bc every whole-macro run started from its set state on the extracted slice and the run-log check found no missed initial condition.
   * - V4
     - Removing the slice's estimates from the weak-cell variant would make
       its split read high, and the wordline and control estimates counted
       the slice twice.
     - serious
     - The weak-cell benches now run the extracted slice, with row 15's six
       gates behind DC sources of the shifts in a copy of its subcircuit
       (``passram/weakcell.py``), so they see the column that the access
       bench sees. The array and macro levels keep 13 of 17 columns of each
       wordline estimate and 53 % of each control line (the slice is 10.5 um
       of a bit's 22.4 um).
     - weakread bench, weak_cell_split. Met (CI run of commit 48cd2bc, extracted slice): 169.8 mV (tt), 151.2 (ss), 228.4 (ff), 169.2 (sf), 134.3 mV (fs); at the cold crossing fs -40 C 1.08 V it was 70.6 mV (doc/crossings.rst); after the read mux was made to open ahead of the wordline (commit 4178598, doc/failures/read_split_cold.rst) it is 169.6 mV there (run weakread_fs_cold of commit 7b40692, extracted slice).
   * - V5
     - A polygon distance or a vertex sample would pass an N+ strip 20 to
       40 um from its only tie.
     - serious
     - ``layout/rules.py`` finds the smallest d for which N+ outside NWell,
       less the ties grown by d, is empty, by bisection.
     - tests/test_rules.py: a strip 5 to 30 um from one tie gives 30.0 um and
       fails, ties 44 um apart 22.0 um (fails), 36 um apart 18.0 um (passes),
       N+ at 15 and 25 um gives 15.0 and 25.0 um. On the slice, 8.345 um
       against 20 (row lu_b_distance, CI run of commit 48cd2bc, extracted slice).
   * - V6
     - The leakage bench would go on simulating a schematic array.
     - moderate
     - The leakage bench stays schematic (its own column level, with the
       bitline current taken through its own precharge supply) and the
       README's source column says so.
     - README, standby_leakage and array_leakage_corners, marked schematic.
   * - V7
     - Read failures drawn from the error model cannot reach the self-test
       bench.
     - moderate
     - Belongs to the self-test.
     - passram/memory.py draws read failures at a stated rate from a seeded
       generator; tests/selftest runs rates of 1e-3 and 1e-4 with five seeds
       each. Met (CI run of commit ed50861): 59 tests, no failure, no unknown
       output after reset; at 1e-3 a bit the controller flagged 5 of 5 runs and
       at 1e-4 2 of 5 (about 3.8 and 0.38 failed bits a run), each at the
       first failed read's address and bit. The rates are stated, not taken
       from the model, whose array failure at the replica's SAE time (3e-31 or
       less) would inject none in a run. The deceptive read-destructive fault
       is listed as one that March C- cannot detect, with its reason.
   * - V8
     - The wide-line figure could be empty on the slice, and the tests
       covered only Metal1.
     - moderate
     - The slice's VSS and VDD spines on Metal3 are 0.5 um wide over about
       40 um; tests cover Metal1 (0.22 um), Metal2 to Metal5 (0.24 um), the
       10 um case (0.6 um) and TopMetal2 (5 um), just inside and outside each
       space and run, in both orders.
     - tests/test_rules.py (253 cases pass); on the slice no violation and a
       margin of 0.06 um, 0.30 um beside the 0.5 um Metal3 lines against
       0.24 um (rows wide_space and wide_space_margin, CI run of commit 48cd2bc, extracted slice).
   * - D1
     - Every read discharged a bitline of all sixteen columns to 0 V.
     - serious
     - WLOFF, raised by RDONE on reads through its own gate, turns off the
       wordline through a NOR in every row driver; writes keep their
       extension through WLEN. The wordline now falls about 270 ps after
       RDONE at tt instead of 564 ps. The row read_bitline_swing (swing at
       wordline fall at most 2.5 times the split) is still missed after three
       attempts (doc/failures/read_bitline_swing.rst).
     - access bench, bitline_swing_mv and swing_over_split; power bench.
       Missed (CI run of commit 48cd2bc, extracted slice): a swing of 961 mV at tt against a split of 181 to 190 mV (ratio 5.31), 763 to 1042 mV and ratios 3.81 to 6.22 over the corners; listed in ``signoff/pending``. Supply current at tt: 0.197 mA before (CI run of commit 2660367, schematic), 0.225 mA after (CI run of commit 48cd2bc, extracted slice), with the extracted slice, the WLOFF buffer and the eleven-cell replica changed together.
   * - D2
     - The access bench's operating point was the hardest state of the
       macro (wordline up, bitlines at 0 V), 7.5 CPU minutes at ss.
     - serious
     - The access, shortclock and weak-cell benches start idle. The powerup
       bench ramps the supplies with the access flop pushed to power up set
       and shows it cleared (row powerup_flop_clear).
     - access bench CPU time at ss and the powerup rows. The access bench at ss took 4.8 CPU minutes (CI run of commit 48cd2bc), against 10 to 13 before; powerup_flop_clear and powerup_read_data met at every corner in the same run.
   * - D3
     - Clock to wordline took 0.47 ns at tt against the 0.30 ns budget.
     - moderate
     - Recorded for the timing goals and the model's access steps.
     - measured again on the extracted slice at tt: 478 ps from CLK to
       wordline 15 at 50 % (waveform of run access_tt_d1d). Not changed.
   * - D4
     - SBL and SBLB sag 0.5 to 0.7 V during regeneration after the mux closes.
     - moderate
     - Expected; the energy figure must count it.
     - The error model has no energy figure; the power bench's energy per
       cycle is taken from the whole macro's supply current, which
       includes the restore of SBL and SBLB. It is 2.19 pJ a cycle at tt
       (0.228 mA at 1.2 V and 125 MHz, CI run of commit ed50861, extracted
       slice), so the sag is counted, but it is not separated from the rest.
   * - E1
     - CI was full: ``make test`` took 7140 s in the CI run of commit
       03afca2, against 7200 s for the whole of ``.ci/run``, because the rows
       waited for one macro run of 61 to 87 CPU minutes a corner and the
       faults reran the access bench and the whole model at five corners.
     - serious
     - The macro bench runs four parts a corner (each pattern over the other,
       rows 0 to 7 and rows 8 to 15), two at a time, on gear at reltol 2e-3
       with KLU (doc/solver_settings.rst). The short-clock cycles run in the
       access bench's transient, the write-worst and read-worst cells share
       one pair of runs, the model's macro run holds one write and one read,
       and the output-latch fault is caught by the read-path block bench
       (doc/solver_settings_access.rst).
     - the CI run's wall time and the cost table in the README. Missed:
       ``make test`` took 4659 s in the CI run of commit 6b64e1a (rows 3931 s,
       bounded by the macro at ff; faults 628 s), against 4200 s. In that run
       two parts at ss and fs stopped on a time step and write_read had no
       value there (doc/failures/macro_part_time_step.rst); with the retry
       list of commit 8b4edb7 the macro read 512 of 512 bits back at ss and
       fs (signoff sim runs sim_macro_r_ss and sim_macro_r_fs, extracted
       slice), with two parts at ss and one at fs run again at gear reltol
       2e-3 with gmin stepping; the clock then read 124.999 MHz at fs, and
       the period is now taken at the clock's ideal source (commit 08c49f0,
       doc/failures/macro_clock_interpolation.rst). The whole CI run has not
       been repeated on these commits.
   * - E2
     - The drawn sense amplifier's systematic offset was not measured; OUT
       and OUTB were wired with equal lengths but as translated copies.
     - moderate
     - An offset search on the extracted slice at nominal
       (``benches/slice_offset.sp``, own row slice_sense_offset, at most
       2 mV). It found 4.6 mV at sf on the translated drawing
       (doc/failures/slice_sense_offset.rst); the amplifier is now drawn as a
       mirror image about the column's centre line.
     - slice configuration. Met (CI run of commit 6b64e1a, extracted slice
       alone): 0.29 to 0.34 mV at the five corners. A planted 5 mV source in
       series with SBL moved the result by 5.03 mV either way at tt
       (doc/slice.rst).
   * - E3
     - The schematic bit cell's junctions were smaller than the drawn tile's,
       so the three schematic columns of each bit carried less bitline
       capacitance than the drawn column 0.
     - moderate
     - bitcell.sp and replica_cell.sp take the drawn tile's areas and
       perimeters as Magic extracts them (``layout/junctions.py``).
     - tests/test_junctions.py measures the drawn tile and fails when
       bitcell.sp drifts from it, or replica_cell.sp from bitcell.sp (passes).
       The access bench's split at every corner, CI run of commit 6b64e1a
       (extracted slice): 182.7 to 242.6 mV at the smaller read, 3 to 5 mV
       below the run of commit ed50861. At tt the bit cell's junctions alone
       moved nothing (the access bench reads the drawn column), the mirrored
       sense amplifier's wiring lowered the split by about 5 mV (run
       sim_access_final_tt, doc/slice.rst) and the replica's junctions raised
       it by 1 mV (run sim_access_rep_tt).
   * - E4
     - The sense amplifier's dummy poly floated.
     - moderate
     - Each NMOS dummy gate has a poly contact and Metal1 out to the VSS
       spine; the amplifier has no PMOS dummy.
     - the slice's signoff run: DRC and LVS clean, SIGNOFF PASS (CI run of
       commit 6b64e1a).
   * - E5
     - A read still swings a bitline about 0.92 V for a 220 mV split; the
       wordline pulse is 326 ps wide at tt and WLOFF alone takes 156 ps.
     - moderate
     - Not redesigned here. The time from RDONE to WLOFF is printed beside
       read_bitline_swing at every corner (row read_wordline_off_ps), and
       read_bitline_swing stays in ``signoff/pending``.
     - access bench. RDONE to WLOFF 157 ps at tt, 107 to 242 ps over the
       corners (CI run of commit 6b64e1a, extracted slice); swing over split
       4.08 to 4.28, pending.
   * - G1
     - CI stayed over its time: every whole-macro operating point first spent
       itl1=500 iterations on a direct Newton attempt that fails, the rows ran
       12 to 17 ngspice processes on 8 cores, and the cost table took ngspice's
       analysis time, which is wall time, for CPU time.
     - serious
     - Every whole-macro deck skips the direct attempt (``noopiter``): source
       stepping for the macro parts and the weak-cell run, gmin stepping for
       the access, power and model decks, each the cheapest setting that gave
       the deck's own initial solution within 1 mV on every node at every
       corner. signoff runs on six slots, and the macro and model commands
       share two extra slots for the processes that they run beside their
       first (``passram/slots.py``); the weak-cell command runs one deck at
       a time, so no more than eight ngspice processes run. Each command
       takes its runs' CPU time from os.wait4, and CI samples every ngspice
       process from /proc (``passram/processes.py``).
     - doc/solver_settings.rst and doc/failures/operating_point_direct_attempt.rst
       (operating points 16 to 39% of their iterations on the macro parts,
       every figure unchanged at every corner); doc/ci_cost.rst (CI run of
       commit d809b84: make test 4539 s against 4200 s required and 3600 s
       aimed at, rows 3805 s, faults 614 s, at most eight processes; missed
       after 4659, 4825 and 5222 s in the CI runs of commits 6b64e1a,
       3f1e324 and 916fce1, row ci_make_test_time in signoff/pending).
   * - G2
     - Three of the twenty macro parts stopped on a time step at node clk,
       each after the solver had grown its step across the write extension's
       slow edges and the access flop's master latch flipped inside one step.
     - serious
     - The parts' maximum step is 0.1 ns instead of 0.5 ns. The design is
       unchanged; the retry list stays as the fallback.
     - All twenty parts at their first setting, 0 of 128 bits wrong each, no
       stop (run folders build/parts/step01 of commit 917d98a,
       doc/failures/macro_part_time_step.rst); macro_parts_rerun 0 at every corner in the CI run of commit 3f1e324.
   * - G3
     - signoff/pending did not list the Gumbel estimate of the worst-case DRV,
       the specification's one unbuilt part.
     - moderate
     - The row drv_gumbel, under a key without a colon, until the DRV work
       lands.
     - The pending list that CI prints.
   * - G4
     - The read-path bench stood PWL current sinks in for the bit cells.
     - moderate
     - The bitlines carry sixteen bit cells of ``netlist/``, two of them read
       through row drivers with real edges, the other fourteen off.
     - readpath bench (run sim_rpc of commit c38b646, schematic): read_errors
       0 at the five corners, split at SAE 219 mV at tt; the output-latch
       fault gives 3 wrong reads at every corner (runs sim_rpc_fault).
   * - G5
     - The sense lines sit about 37 mV above the supply at SAE, kicked up by
       the read mux's gates.
     - recorded
     - No change: the kick is common to both lines and every figure takes
       their difference.
     - Not rerun.
   * - H1
     - The cheaper operating point moves the time-step stops and could make
       the first retry a copy of the first run, which ngspice repeats exactly.
     - serious
     - Operating points were settled first and the twenty parts then run at
       the chosen setting. Each retry differs from the first setting in its
       solver and in its operating-point stepping.
     - tests/test_options.py (one ``.options`` line in every whole-macro deck,
       every retry different in both); the twenty-part run under G2.
   * - H2
     - Eight signoff slots and two macro parts side by side at five corners
       crowd the 8 cores, and a command that waits for a slot can run out its
       own time cap.
     - serious
     - signoff runs on six slots, and two extra slots, lock files, are
       shared by the macro and model commands; a macro command without one
       runs its parts in turn, and the model runs its independent decks
       after its chain. The choice comes from ``python3 -m passram.schedule``,
       which replays the measured runs for each split of slots (six and two:
       64.2 minutes of rows on the runs of the CI run of commit d809b84,
       against 69.1 for seven and one). No command waits for a slot before
       it starts, and the macro's cap allows its four parts in turn.
     - doc/ci_cost.rst: peak 8 ngspice processes, never more, in the CI runs
       of commits 3f1e324 (seven and one) and d809b84 (six and two).
   * - H3
     - The weak-cell and model commands did not look for a fallen-back
       operating point or a missed ``.ic``, and reaping a child with os.wait4
       left Popen reporting 0 for a crash.
     - serious
     - Both commands fail such a run, through the same check as the macro
       command (``passram/runlog.py``). ``passram/spice.py`` takes the exit
       code and the CPU time from one wait and stores the code on the Popen
       object. The access bench's setting was compared at all seven
       conditions.
     - tests/test_model.py and tests/test_weakcell.py (logs with a fallback
       and with a missed ``.ic`` fail), tests/test_spice.py (a crash reads as
       a negative exit code); doc/solver_settings_access.rst.
   * - H4
     - One stored value cannot read 0, 1 and 0 in the read-path bench.
     - serious
     - Two cells on two wordlines, one holding 0 and one holding 1; the split
       at SAE is printed and the log checked.
     - readpath bench as under G4; tests/test_readpath.py, and a wrong
       ``.ic`` name fails the run's log check.
   * - H5
     - The reserve lever put the weak cells into the access bench's word.
     - serious
     - The weak-cell bench itself runs once a corner, with the read-worst
       cell and its mirror image in bits 0 and 2 and the write-worst cell
       and its mirror image in bits 1 and 3.
     - doc/weak_cells.rst: every weak-cell row within 0.19% (times) and
       0.16 mV (splits) of the CI run of commit 6b64e1a at every corner
       (runs sim_weak1_tt to sim_weak1_fs), 197 to 240 CPU s a corner
       against 511 to 929 s for the two runs.
   * - T1
     - The replica column's BLB side was VDDA itself, so its precharge
       joined VDD to VDDA while the macro was idle; no bench had run VDDA
       apart from VDD.
     - serious
     - RBLB is a net of its own in netlist/replica.sp and in the leakage
       bench, precharged from VDD.
     - tests/test_vdda.py fails if anything but bit cells and replica cells
       reaches VDDA in any netlist or the leakage bench; the access bench at
       tt and its cold crossing before and after (runs build/t1/access_head_tt
       and build/t1/access_tt, extracted slice): RDONE and SAE within 1 ps,
       splits within 1.2 mV (doc/failures/replica_vdda.rst). The retention
       bench's VDDA and VDD current rows are not built yet (retention_mode
       in signoff/pending).
   * - T2
     - The nominal cell has no DRV gradient, since its two states merge
       without switching.
     - serious
     - The model takes each stored state on its own through its hold margin
       (a DC noise source in series with each inverter's gates) at VDDA
       levels from 40 to 400 mV, with Taylor mean and sigma from the six
       thresholds and the states' correlation from their gradients.
     - The model at every corner prints the per-state DRV, the cell DRV's
       mean and sigma with their gaps to the drv bench, and the Gaussian
       worst cases; the nominal cell switches in neither state at any corner
       and the model passes (doc/retention.rst, section Model). The
       retention bench's shifted cell is not built yet.
   * - T3
     - The budget's own lines did not add up, and commands that start two
       ngspice processes in one slot put more than eight on eight cores.
     - serious
     - Every run is in the cost table with its CPU from the system, and the
       macro and model commands share two extra slots beside six signoff
       slots.
     - doc/ci_cost.rst; make test stays over its 4200 s (ci_make_test_time
       in signoff/pending), and the drv bench over its 15 CPU minutes
       (ci_drv_bench_cost, doc/failures/drv_bench_cost.rst).
   * - T4
     - A macro half at ff missed its CPU budget and the tolerance check never
       ran there.
     - serious
     - Four parts of 64 cycles a corner, each holding whole rows.
     - macro_parts_rerun 0 and 0 of 512 bits wrong at every corner in the
       CI run of commit d809b84.
   * - T5
     - Gumbel figures from a handful of blocks carry large errors that fixed
       seeds freeze.
     - serious
     - CI runs 30 blocks at fs, the corner where DRV is worst, and prints m,
       s and the moments estimates as goals with their block count; make drv
       fits 64 blocks at -40, 27 and 125 C by maximum likelihood with 95%
       intervals.
     - The drv rows and goals in CI; ``make drv`` of commits 9b7df19 and
       2e33632 (its 125 C set, one rerun and the fit run with the
       Makefile's commands after a path fix in benches/drv_rerun.py) fitted
       all 64 blocks at each temperature (doc/retention.rst, section Fit at
       the worst corner).
