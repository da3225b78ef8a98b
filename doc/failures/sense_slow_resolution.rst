Slow final resolution with isolated sense inputs
================================================

Symptom
  With the first output latch (NAND set-reset and one pin inverter) Q was
  valid 579 ps (read of 1) and 769 ps (read of 0) after SAE at ss, against
  0.6 ns (benches/blocks/readpath.sp, ss, schematic). OUT and OUTB crossed
  VDD/2 after 128 ps but then took another 300 ps to reach the rails.

Cause
  SBL and SBLB float from the moment SAE rises, because the read mux closes
  with it. The channel charge that the input pair takes when the tail turns on
  comes from SBL and SBLB, so both fall from VDD to about 0.5 V at ss. The
  input pair is then nearly off and the winning side is pulled down slowly.
  Both outputs also sag together to about half of VDD before they split.

Fix
  The cross-coupled PMOS were widened (1.5/0.15 um) so that the losing side
  recovers faster, and the output latch was rebuilt so that a read of 0 passes
  two gates and a read of 1 three gates to the pin. Q is now valid within
  0.6 ns at ss, with little margin. Closing the read mux one decision time
  after SAE, so that the 25 fF bitlines supply that charge, would remove the
  cause, but it changes the control timing.
