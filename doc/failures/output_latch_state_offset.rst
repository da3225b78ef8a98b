Output latch made the sense offset follow Q
===========================================

Symptom
  The first sense bench gave an offset of -17.7 mV at tt without mismatch
  (``signoff sim`` of benches/sense.sp, schematic, ``--samples 0``). With the
  output latch replaced by two equal 3 fF loads the same deck gave 0.0 mV.

Cause
  The first output latch was a NAND set-reset latch driven straight from OUT
  and OUTB. The Miller charge of each NAND input depends on the state of its
  own output, so OUT and OUTB saw unequal loads that depended on the last Q.

Fix
  OUT and OUTB now drive only two equal inverters and the done gate, whose
  states are the same before every decision. The latch sits behind the
  inverters.
