Macro parts stopped on a time step at ss and fs
===============================================

Symptom
  With the parts on gear at reltol 2e-3 with KLU, the macro bench read
  every bit right at tt and ff (runs sim_macro2_tt and sim_macro2_ff of
  commit 8393104) and at sf, but at ss part checkerboard_upper stopped at
  39.26 ns and at fs part inverse_lower at 158.75 ns, each on "Timestep too
  small ... trouble with node clk" (``signoff sim`` runs sim_macro_m_ss and
  sim_macro_m_fs of commit 5f1f2ec, extracted slice). Both stops came about
  2.2 ns after a rising clock edge, in a write. The 16-cycle run had read
  right at every corner with the same setting.

Cause
  The stop is repeatable and follows the solver. The part decks of those
  runs were rerun outside signoff with ngspice on one thread, each with one
  option changed and the run cut short past the stop: the ss deck run to
  60 ns stopped at the same 39.26 ns again, with itl4 raised to 200 it
  stopped earlier (23.1 ns), at reltol 1e-3 with KLU it ran through (5,566
  iterations), and at reltol 2e-3 without KLU (gmin stepping) it ran through in fewer
  iterations (4,583). The ss deck took 8,332 iterations to reach 39 ns with
  KLU, so KLU at reltol 2e-3 was already struggling long before the stop.
  KLU had been compared with the default solver only at reltol 1e-3, where
  it changed no iteration count.

First fix, and why it did not hold
  The parts left KLU and went back to source stepping, with a single
  rerun at gear reltol 1e-3 for a part that still stopped. In the CI run of
  commit 6b64e1a (``.ci/run`` on a clean clone) part checkerboard_upper at
  ss stopped again at 39.26 ns, the same instant as with KLU, and part
  checkerboard_lower at fs at 54.75 ns, which had run through with KLU. The
  rerun never started, because ngspice exits with 1 after such a stop and
  the command looked for the stop only in runs that had exited with 0, so
  write_read failed at ss and fs. The stops move with the solver and the
  operating-point method from part to part, so no single setting at reltol
  2e-3 was shown to run every part through.

Fix
  A part that stops on a time step, whatever its exit code, is run again at
  the next setting of a fixed list: gear reltol 2e-3 with gmin stepping
  (which ran the ss deck past 60 ns and the fs deck of inverse_lower past
  175 ns), gear reltol 1e-3 with KLU and gmin stepping (past both stops as
  well), and gear reltol 1e-3 with source stepping, the 256-cycle run's
  setting before the parts. Every bit is read back from the run that went
  through; a part that stops at every setting fails the bench. The bench
  prints how many parts were run again (row macro_parts_rerun), and each such
  part's progress line names the setting that went through. A stop costs the
  CPU time up to it, 5 to 6 minutes for the stops seen here.
