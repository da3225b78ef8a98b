Whole-macro runs stopped with "timestep too small"
==================================================

Symptom
  The first 16-cycle macro run at tt stopped 0.6 ns after the first rising
  edge with "Timestep too small ... trouble with node clk", with gear
  integration at reltol 1e-3 and 1e-4 and with trapezoidal integration. Later,
  with every node given a path to ground, the same message still stopped
  about one run in five at random places, nearly always naming the CLK pin or
  CLK_N (``signoff sim`` of the power, weakread and weakwrite benches,
  schematic, at tt, ff and sf).

Cause
  Not fully isolated. The pins were driven through 200 ohm into a few fF of
  gate, a node with a time constant near 1 ps, and every failure named the
  clock pin or the node right behind it.

Fix
  Each driven pin now carries 10 fF for its driver's output and wire
  capacitance, written with the stimulus by ``benches/stimulus.py``, and every
  whole-macro bench runs with ``rshunt`` of 1 Gohm (1.2 nA a node at 1.2 V),
  ``itl4`` of 100 and a 20 ps step with at most 0.5 ns. A weakread run that
  had stopped at 3.5 ns ran through with the pin capacitance alone. The
  leakage bench does not use ``rshunt``.
