CI runs and their cost
======================

The README gives the figures and the cost of the last CI run. This page keeps
the earlier runs, what each one showed about the time that ``make test``
takes, and the solver settings that were tried on the way. Each design
failure that a run exposed has its own note in ``doc/failures/``.

Wall time of make test
----------------------

.. list-table::
   :header-rows: 1

   * - Commit
     - make test
     - What bounded it
   * - 2660367
     - 4836 s
     - the macro bench, 56 to 63 CPU minutes a corner (schematic)
   * - 48cd2bc
     - 5729 s
     - the macro bench at ss ran into its 90-minute cap on trapezoidal
       integration (``doc/failures/macro_trap_ss.rst``)
   * - ed50861
     - 6723 s
     - the macro bench, 61 to 87 CPU minutes a corner; up to two runs outside
       CI shared the machine for part of it
   * - 03afca2
     - 7140 s
     - rows 5543 s, bounded by the macro at ff; the planted faults 1569 s, of
       which the sense-pair fault reran the whole model at five corners two at
       a time (9.3 minutes each)
   * - 169ce0f
     - 5971 s
     - rows 5112 s (the macro at ff, 85 minutes), faults 835 s, 631 CPU
       minutes in all, with up to three other runs sharing the machine for
       part of it
   * - 6b64e1a
     - 4659 s
     - rows 3931 s, bounded by the macro at ff, two pairs of parts of 31 to
       34 minutes of analysis time each, with up to 16 processes on the 8
       cores; faults 628 s. SIGNOFF FAIL: a macro part at ss and one at fs
       stopped on a time step (doc/failures/macro_part_time_step.rst)
   * - 3f1e324
     - 4825 s
     - rows 3618 s at eight ngspice processes, never more, no macro part
       stopped (0.1 ns step, operating points without the direct attempt);
       faults 1107 s, the sense-pair fault's model two corners at a time with
       its decks in turn (doc/failures/faults_model_in_turn.rst); 458 CPU
       minutes from the system (doc/ci_cost.rst)
   * - 916fce1
     - 5222 s
     - rows 4049 s and faults 1050 s, the same schedule and the same decks as
       3f1e324; green, at most eight ngspice processes. Its sampler tables were not kept, so what
       made the rows 431 s longer than in the run of 3f1e324 is not known
   * - d809b84
     - 4539 s
     - rows 3805 s, bounded by the macro at sf, which ran three of its
       parts in turn and found an extra slot free only for its last one,
       ending 65.4 minutes into the run; faults 614 s, the model's
       independent decks beside its chain; six slots and two extra slots,
       at most eight ngspice processes; 502 CPU minutes from the system, the
       macro parts 316 of them (doc/ci_cost.rst)
   * - 67d2b93
     - 4598 s
     - the code of d809b84 with the documents of its run: rows 3864 s, faults
       602 s, at most eight ngspice processes, 509 CPU minutes; every figure
       equal to that run's
   * - 9d88320
     - 4507 s
     - the replica's own RBLB, the drv bench (38 blocks, 38.1 CPU minutes)
       and the model's DRV decks added: rows 4023 s, bounded by the macro
       at sf, faults 375 s, at most eight ngspice processes, 510 CPU
       minutes; two powerup runs outside CI shared the machine for the
       last 102 s of the faults. SIGNOFF FAIL: the powerup bench stopped on a time step at
       sf (doc/failures/powerup_gear_sf.rst); its step is bounded at 0.1 ns
       since
   * - b822b5c
     - 4572 s
     - the powerup step bounded at 0.1 ns (21.8 CPU minutes at the five
       corners) and the drv bench unchanged (41.6 CPU minutes, the same
       figures as 9d88320): rows 3938 s, bounded by the macro at sf, faults
       501 s, at most eight ngspice processes, 515.4 CPU minutes; green,
       SIGNOFF OPEN with only read_bitline_swing failing. The CI run after
       the landing of commit e31f549 passed too, but its figures were not
       kept here

By commit 03afca2 the rows alone took longer than the 4500 s then required,
and the run took 7140 s of the 7200 s that CI may take, so nothing more could
be added. The macro run was then cut into four parts that run side by side,
the access-sequence runs were merged, and the faults were aimed at short
runs. The first CI run after that change, of commit 6b64e1a, took 4659 s, and
the README gives its cost bench by bench.

Settings tried on the whole macro
---------------------------------

Trapezoidal integration at reltol 1e-3 shortened the 16-cycle run at tt from
391 to 320 s, but the full macro run at ss did not finish within its 90-minute
cap (``doc/failures/macro_trap_ss.rst``), so the macro and power benches went
back to gear. The access-sequence and weak-cell benches kept trapezoidal
integration at reltol 1e-4, because reltol 1e-3 moved the access time at sf
by 39 ps.

In the CI run of commit ed50861 the powerup bench stopped at sf on a time step
of 6e-22 s just after the supply ramp, a failure of trapezoidal integration
(``doc/failures/powerup_trap_sf.rst``). The bench moved to gear. Its sf
figures came from ``signoff sim signoff/passram.toml powerup`` with that
change on commit ed50861 (run pug_sf, extracted slice, 3.3 CPU minutes); the
same runs gave 1.3e-04, -8.2e-06, 4.0e-05 and 2.1e-04 V and no wrong read at
tt, ss, ff and fs, at 3.3 to 3.7 CPU minutes a corner against 2.9 to 3.4 with
trapezoidal integration.

The error model first ran its whole-macro access run after its sweeps. In
the CI run of commit 03afca2 the sense-pair fault reran the whole model at the
five corners for 26 minutes, so from commit 803cbec the model started that
run beside its sweeps on a second core: at tt this took the model from 9.3 to
4.5 minutes of wall time with the same figures (``signoff sim`` run
model_bg_tt, 530 CPU s), and the runs at ss (model_bg_ss) and with the
planted sense pair at tt (model_offset_sigma 56.6 mV) gave the CI run's
figures too.

The operating point at ss cost 7.5 CPU minutes in the access bench while
gmin stepping failed twice before source stepping found it
(``doc/failures/slow_operating_point_ss.rst``). Every whole-macro bench now
starts idle from ``.ic`` states, and the macro and power benches go straight
to source stepping (``gminsteps=0``).

CPU a run in the CI run of commit ed50861
-----------------------------------------

CPU minutes of each run, from the "Total analysis time" that ngspice prints in
each run's log, up to eight runs at once on 8 cores (extracted slice in every
whole-macro bench):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - sf
     - fs
   * - macro, one run of 256 cycles
     - 67.0
     - 63.9
     - 86.6
     - 67.8
     - 60.6
   * - power
     - 6.1
     - 5.6
     - 7.4
     - 6.1
     - 5.1
   * - access
     - 4.5
     - 4.2
     - 5.4
     - 4.6
     - 4.2
   * - access at -40 C and 1.08 V
     - \-
     - 8.3
     - \-
     - \-
     - 4.2
   * - powerup
     - 3.2
     - 2.9
     - 3.4
     - stopped at 0.7
     - 2.9
   * - shortclock
     - 4.1
     - 4.1
     - 5.1
     - 4.0
     - 3.8
   * - weakread
     - 4.2
     - 8.6
     - 4.2
     - 4.1
     - 4.3
   * - weakwrite
     - 4.1
     - 9.0
     - 4.3
     - 4.2
     - 3.8
   * - model, access run
     - 4.9
     - 4.5
     - 6.5
     - 5.3
     - 5.0

The macro run at ff grew from 63.0 CPU minutes in the CI run of commit
881dfc1 to 86.6 after the read mux was made to open ahead of the wordline
and the replica gained cells (commit 4178598).
