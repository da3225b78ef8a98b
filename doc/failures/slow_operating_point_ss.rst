Access and weakread benches stopped at their time caps at ss
============================================================

Symptom
  In the CI run of commit 7797824 (``.ci/run`` on a clean clone, schematic),
  the access bench at ss and at sf had not finished after its 10-minute cap,
  and the weakread bench at ss had not finished after its 20-minute cap, so
  every row on these benches reported "gave no value". The same benches ran
  through at tt, ff and fs, and the shortclock and powerup benches, which
  run the same access sequence, ran through at every corner.

Cause
  The operating point at ss (1.08 V, 125 C) is slow to find. In the access
  deck at ss, started with the access flop and every cell set by ``.ic``,
  ngspice's dynamic and true gmin stepping both fail and source stepping
  then succeeds; the operating point alone took 448 CPU s (a 0.2 ns run of
  the same deck, run alone with ``itl1=100``), and 477 CPU s with the cells
  given as ``.nodeset`` in place of ``.ic``. A variant of the whole access
  deck, with the four cells of row 0, column 0 started at 0 (the value that
  the pending write drives into them) in place of the checkerboard, took
  553 CPU s at ss and 611 CPU s at sf, run alone; that variant is not in the
  bench, as it did not shorten the operating point. The weakread command runs
  the macro twice, each with its own operating point, so it needs about
  twice that at ss.

Fix
  The time caps in ``signoff/passram.toml`` now come from these
  measurements: 20 minutes for access and 40 minutes for weakread, whose
  command took 20 minutes at ss under ``signoff sim``. The weakwrite
  command, built the same way, took 17 minutes at ss in the CI run of
  commit 2660367, so its cap is 40 minutes too. No solver setting was
  changed.

  Seen and not adopted at first: with ``gminsteps=0`` (source stepping at
  once) the operating point of the access deck at ss took 86 CPU s instead
  of 448. The access-sequence benches later started from the idle state,
  whose operating point converges without stepping.

  The macro and power benches kept the old start and, on the extracted
  slice, their operating point at ss took about 13 minutes in the CI run of
  commit 881dfc1. A 0.2 ns run of the macro deck at ss, run beside other
  jobs, took 422 CPU s with the WE latch set as in the idle state, 265 CPU s
  with ``gminsteps=0`` alone, and 95 CPU s with both. Both benches now
  start that way (commit 8c2d6c9); the whole macro run at ss then took 71.4
  CPU minutes with 0 wrong bits in 512 (``signoff sim`` of that commit). A run at reltol 1e-3 in place of
  1e-4 at sf gave an access time of 1.378 ns against 1.339 ns at 1e-4 in
  the CI run of commit 2660367, so the access-sequence benches keep
  reltol 1e-4.
