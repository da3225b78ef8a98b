Whole-macro runs stopped with "timestep too small"
==================================================

Symptom
  The first 16-cycle macro run at tt stopped 0.6 ns after the first rising
  edge with "Timestep too small ... trouble with node clk", with gear
  integration at reltol 1e-3 and 1e-4 and with trapezoidal integration. Later,
  with every node given a path to ground, the same message still stopped
  about one run in five at random places, nearly always naming the CLK pin or
  CLK_N (``signoff sim`` of the power, weakread and weakwrite benches,
  schematic, at tt, ff and sf). With 10 fF on every pin as well, the full
  macro run at ff and at fs stopped 0.20 and 0.34 ns after the first rising
  edge, naming CLK_N, while tt, ss and sf ran on (``signoff run`` on a clean
  clone, schematic).

Cause
  Not proven. The stop at ff came after every control node had finished
  switching: CLK_N was resting at 1 mV and the timestep was cut down to
  6e-22 s, which points at Newton's iterations failing to settle rather than
  at a fast edge. Near 0 V a node must settle to ``vntol``, 1 uV by default;
  the likeliest reading is that the iterations on CLK_N did not get below
  that. Any small change of the step sequence (gmin
  1e-15, reltol 1e-4) moved the stop away or let the run through, which is
  why the failures looked random. The kit's maintainers give the same
  remedy for this message, a larger ``vntol`` (IHP-Open-PDK issue 921,
  "SG13G2_IOPad ngspice transient trouble with diode instance").

Fix
  Every whole-macro bench now runs with ``vntol`` of 10 uV, four orders
  below the smallest split the benches judge (100 mV). The same 8 ns decks
  at ff and fs that had stopped ran through with it (24 and 25 s CPU).
  Each driven pin also carries 10 fF for its driver's output and wire
  capacitance, written with the stimulus by ``benches/stimulus.py``, and every
  whole-macro bench runs with ``rshunt`` of 1 Gohm (1.2 nA a node at 1.2 V),
  ``itl4`` of 100 and a 20 ps step with at most 0.5 ns. A weakread run that
  had stopped at 3.5 ns ran through with the pin capacitance alone. The
  leakage bench does not use ``rshunt``.
