First write after power-up lost at ss
=====================================

Symptom
  The access bench at ss read 0 after the first write of 1 (run
  ``signoff sim signoff/passram.toml access --corner ss``, schematic). The
  same bench passed at tt and fs.

Cause
  The bench started with the access flop set and the first rising edge at
  3 ns. At ss the macro needs about 2.8 ns to recover: the flop clears at
  0.4 ns, but the write-end sequence (RWL low, WPULSE off, WREN off), the
  precharge of every bitline and RBL, and END falling come before the input
  latches reopen. The latches opened only 0.1 ns before the edge, so the D
  latch had not flipped and a 0 was written.

Fix
  The first edge of every stimulus moved to 5 ns, and the pins now rise from
  0 V at the edge minus the setup time, like every later cycle. The sequence
  document gives 5 ns from valid supplies to the first access. The circuit
  was not changed.
