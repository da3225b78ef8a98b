Whole-macro run stopped on the first clock edge
===============================================

Symptom
  The first 16-cycle macro run at tt stopped 0.6 ns after the first rising
  edge with "Timestep too small ... trouble with node clk", with gear
  integration at reltol 1e-3 and also at 1e-4 and with trapezoidal
  integration (``signoff sim`` of benches/macro_short.sp, schematic).

Cause
  Not isolated. The run failed in the same place with every integration
  setting tried, and passed once every node had a high-resistance path to
  ground, which points at nodes with no DC path of their own (inner nodes of
  off devices and floating write lines between accesses).

Fix
  ``rshunt`` of 1 Tohm to ground on every node let the same run through all
  16 cycles with no bit error. The whole-macro benches now use 1 Gohm and an
  ``itl4`` of 100, which also carried the power-up ramp from 0 V through at
  every corner. At 1.2 V that is 1.2 nA a node, far below any current the
  benches judge; the leakage bench does not use it.
