Macro clock read as 124.999 MHz
===============================

Symptom
  In ``signoff sim signoff/passram.toml macro --corner fs`` on commit
  8b4edb7 (run sim_macro_r_fs, extracted slice) every part read 128 of 128
  bits right, but the row write_read_clock (at least 125 MHz) was missed
  with 124.999 MHz. The retried part checkerboard_lower and the stopped run
  of the same part in the CI run of commit 6b64e1a printed a period of
  8.000064 ns; every other part printed 8.000000 ns.

Cause
  The period was measured between two rising crossings of the CLK pin,
  which sits behind the 200 ohm driver and its 10 fF. At reltol 2e-3 the
  time points around the two crossings fell differently, and the linear
  interpolation between them moved one crossing by 0.064 ps.

Fix
  The period is taken at the clock's ideal source (CLK_DRV), whose crossings
  lie on straight ramps between breakpoints that are always time points, so
  interpolation is exact there. A deck of the part's stimulus alone at gear
  reltol 2e-3 gives 8.000000 ns and 125 MHz, and so do the first 30 ns of
  part checkerboard_lower at tt on the whole macro (commit aebcb73, deck
  from passram/macro.py with the run cut short). No whole macro run has been
  made with this measure.
