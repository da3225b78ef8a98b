Drawn sense amplifier offset of 4.6 mV at sf
============================================

Symptom
  The offset search on the extracted slice at nominal (``benches/slice_offset.sp``,
  no mismatch) gave 1.74 mV at tt, 2.07 mV at ss, 0.47 mV at ff, 4.56 mV at sf
  and -0.29 mV at fs with the sense amplifier as first drawn, above the 2 mV
  of row slice_sense_offset at ss and sf (runs sim_off_tt to sim_off_fs,
  ``signoff sim signoff/column_slice.toml slice_offset``, commit 169ce0f's
  drawing). The same bench on the schematic slice gave -0.51 mV at tt.

Cause
  The two halves were translated copies, so only the input gates and the SBL
  and SBLB runs were mirror images. SBL and SBLB float from the moment SAE
  rises, and every node that swings during the decision couples into them
  through the wiring. In the first drawing SBL saw 0.32 fF to XL where SBLB saw
  0.09 fF to XR (XL's reset drain came down on Metal3 beside SBL's Metal2 run,
  XR's in the middle of the column), SBL saw 0.09 fF to TAIL against 0.06 fF,
  and XL carried 0.61 fF to WBL where XR carried 0.66 fF to SAE instead.
  Scratch runs of the offset deck at sf on copies of the extracted netlist
  separated the causes. In each, every coupling capacitor of one pair of nets
  was set to the mean of itself and its mirror image. With only XL and XR made
  symmetric the offset was 2.89 mV, with only OUT and OUTB 3.98 mV, with only
  SBL and SBLB -4.84 mV, with all three pairs -0.09 mV, and with no wiring
  capacitance at all -0.24 mV.

Fix
  The right half of the sense amplifier is now the mirror image of the left,
  devices and wires: the reset, cross-coupled and input devices of the right
  half take their nets on the mirrored diffusions, XR comes down on Metal3 at
  the right edge as XL does at the left, the tail straps and the gate
  contacts mirror, and SAE runs up the centre line from a contact between the
  tail's fingers. Only OUT and OUTB keep two heights, 0.5 um apart. The
  extraction then gives equal coupling to within 1 aF for every net of XL,
  XR, SBL and SBLB, and the offset is 0.29 to 0.34 mV at every corner.
