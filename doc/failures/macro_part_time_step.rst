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

Retry list
  A part that stops on a time step, whatever its exit code, is run again at
  the next setting of a fixed list. The first list held gear reltol 2e-3 with
  gmin stepping (which ran the ss deck past 60 ns and the fs deck of
  inverse_lower past 175 ns), gear reltol 1e-3 with KLU and gmin stepping
  (past both stops as well), and gear reltol 1e-3 with source stepping, the
  256-cycle run's setting before the parts. Every bit is read back from the
  run that went through, and a part that stops at every setting fails the
  bench. The bench prints how many parts were run again (row
  macro_parts_rerun), and each such part's progress line names the setting
  that went through. A stop costs the CPU time up to it.

  ngspice on one thread repeats a run exactly, so a retry must differ from
  the first setting. Now that the parts' operating point goes straight to
  source stepping, the list holds gear reltol 1e-3 with KLU and gmin
  stepping, then gear reltol 1e-3 with gmin stepping alone. Each differs from
  the first setting in its solver and in its operating-point stepping, which
  tests/test_options.py holds.

Second fix: a bounded step
  The retries ran the stopped parts through, but each stop cost the run up
  to it, and the design review's rerun of commit c05e28f (``.ci/run`` on a
  clean clone) still had three of the twenty parts stop at their first
  setting, each with the step collapsed to 6e-22 s at node clk: ss
  checkerboard_upper at 39.26 ns, ss inverse_lower at 151.1 ns and fs
  checkerboard_lower at 54.75 ns, each about 2 ns after a rising edge. The ss
  checkerboard_upper deck rerun with every node saved showed the cause. The
  last accepted steps were 117, 230 and 251 ps long, taken while the write
  extension's long-channel inverters (L 0.6 um) ended the write with slow
  edges, END rose and the access flop cleared. Inside the last 251 ps step
  the flop's master latch flipped through its feedback gate, and Newton then
  failed at the next point. The node named is clk because the flop's
  transmission gates hang on it. A regenerative flip inside one long step is
  the thing to look for when a stop names a quiet node.

  The parts' maximum step is now 0.1 ns instead of 0.5 ns, so that no step can
  span the flip. Their operating point now goes straight to source stepping,
  which gives the same initial solution as before in 16 to 39% of the
  iterations (doc/solver_settings.rst). All twenty parts were then run at this
  first setting, each deck as ``passram/macro.py`` writes it, run once with
  ngspice on one thread (run folders build/parts/step01/CORNER/PART, commit
  917d98a, extracted slice), at most five at a time on the shared machine.
  Every part ran through with every bit right, the three that had stopped
  among them (ss checkerboard_upper in 34,725 transient iterations, the figure
  of the review's own rerun), so the bounded step is kept and the design is
  left as it is. Each part's iterations, timepoints and CPU time are in
  doc/solver_settings.rst. The step costs 7% more iterations at tt and 11% at
  ff, and a part now takes 14 to 19 CPU minutes on the loaded machine. The
  retry list stays as the fallback, and macro_parts_rerun stays printed.
