Cross-coupled NMOS dominated the sense offset
=============================================

Symptom
  The first sizing (input pair 2.0/0.35 um, cross-coupled NMOS 1.0/0.25 um)
  gave an offset sigma of 13.8 mV at tt over 30 samples (sense bench,
  schematic), close to the 15 mV limit and far from the 8 mV target.

Cause
  A scratch run with mismatch switched on for one device group at a time
  (12 samples at tt, outside the project's benches) gave 6.6 mV from the input
  pair and 11.7 mV from the cross-coupled NMOS. The input pair integrates on
  XL and XR only until the cross-coupled NMOS turn on, a drop of one threshold.
  Its gain over that phase is about 2 Vt / Vov, close to 1 with the inputs at
  VDD, so the cross-coupled NMOS threshold mismatch reaches the input almost
  undivided.

Fix
  The input pair is made wide at the same area (4.0/0.18 um, lower Vov and so
  more gain) and the cross-coupled NMOS is made larger (3.0/0.30 um). The
  scratch run gave 7.8 mV, and the sense bench gives the figures in the design
  note.
