Write bitline held up by a drooping select gate
===============================================

Symptom. In the first sizing of the write path (tail and data NMOS 2.4 um,
mux write NMOS 1.2 um, WSEL buffer PMOS 2 um) the selected bitline took 300 ps
at sf to fall below 100 mV, and widening the pull-downs to 10 um and 8 um
brought it down only to about 175 ps. Run: benches/blocks/write.sp at sf, from
the schematic.

Cause. Node printouts from the same bench showed WSEL sagging from 1.08 V to
about 0.93 V and DB to about 0.88 V while the bitline and the tail fell,
because both are coupled down through the gate capacitance of the wide NMOS
they drive. At sf and -40 C the lost 150 mV of gate drive is a large part of
the overdrive, so the wider devices mostly loaded their own gates.

Fix. The WSEL buffer PMOS was raised to 6 um and the data inverter PMOS to
3 um. With those, the same pull-downs reach 149 ps at sf. The WPULSE edge is
now the main remaining term, see doc/decode_write.rst.
