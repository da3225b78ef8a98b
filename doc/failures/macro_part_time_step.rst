Macro parts stopped on a time step at ss and fs with KLU
========================================================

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

Fix
  The parts run gear at reltol 2e-3 without KLU and with source stepping
  for the operating point, as the 256-cycle run did before. A part that
  still stops on a time step is run once more at gear reltol 1e-3, the
  setting of the 256-cycle run, which ran through at every corner; the
  bench prints how many parts were run again (row macro_parts_rerun), and
  each such part's progress line says so. A part that stops at both
  settings fails the bench.
