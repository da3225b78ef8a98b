Whole-macro runs stopped with "timestep too small"
==================================================

Symptom
  Runs of the whole macro stopped with "Timestep too small ... trouble with
  node clk" or "... node xmac.xctl.clk_n", with the timestep cut down to
  6e-22 s. The first 16-cycle run at tt stopped 0.6 ns after the first rising
  edge, with gear integration at reltol 1e-3 and 1e-4 and with trapezoidal
  integration. Later about one run in ten stopped, nearly always between
  3.7 ns and 5.4 ns, that is between the first pin changes (3 ns) and the end
  of the first access: the full macro run at ff and at fs and the 16-cycle
  run at tt (``signoff run`` and ``signoff sim``, schematic), and the
  weakread bench at sf. Changing a solver setting (``vntol``, ``abstol``,
  ``gmin``, ``itl4``, reltol 1e-4, a smaller largest step) let one failing
  deck through and stopped another, so no setting was a fix.

Cause
  The operating point left every bit cell without an ``.ic`` at its
  metastable point: in the weakread deck at sf, 255 of the 256 cells had
  both Q and QB near 0.55 V at t = 0 and were still falling out of it
  together, at 0.5 V/ns on some cells, when the run stopped at 3.76 ns. A
  latch at its metastable point amplifies every numerical error of the
  Newton iterations, and hundreds of them at once made the run stop at a
  place that moved with any change of the step sequence. The node named in
  the message is most likely just the first one that failed the test.

Fix
  ``benches/stimulus.py`` now also writes ``benches/stimulus/macro_state.sp``,
  an ``.ic`` on both nodes of every cell (the inverse checkerboard, so that
  the first checkerboard write flips every cell), and the macro, macro16,
  power, access, shortclock, weakread and weakwrite decks include it. The
  four decks that had stopped (macro at ff and fs to 8 ns, macro16 at tt to
  6 ns, weakread's macro deck at sf to 6 ns) all ran through with it and
  their original solver settings. The powerup bench keeps every node at 0 V
  at t = 0 on purpose and does not use it.

  Earlier steps that stay: each driven pin carries 10 fF for its driver's
  output and wire capacitance, and the whole-macro benches run with
  ``rshunt`` of 1 Gohm (1.2 nA a node at 1.2 V), ``itl4`` of 100 and a 20 ps
  step with at most 0.5 ns. The leakage bench does not use ``rshunt``.
