Macro and power benches did not finish at ss with trapezoidal integration
=========================================================================

Symptom
  In ``.ci/run`` on a clean clone of commit 48cd2bc (extracted slice), the
  macro bench at ss had not finished after its 90-minute cap and the power
  bench at ss after its 10-minute cap, so write_read, write_read_bits and
  write_read_clock gave no value at ss. At tt, ff, sf and fs the macro read
  512 of 512 bits back without error in 56 to 60 CPU minutes (3332 to 3580 s
  of analysis time).

Cause
  Both benches had been moved to trapezoidal integration at reltol 1e-3. It
  had been measured only on the 16-cycle run at tt, where it took 320 s
  against gear's 391 s with the same 32 bits read back. The access-sequence
  benches, at reltol 1e-4, ran through at every corner with it (286 s at ss).
  The run at ss was also slowed by the other runs that shared the machine
  then, which is why the cause is given as the integration method only with
  that caveat.

Fix
  The macro, macro16 and power benches are back on gear at reltol 1e-3, the
  setting under which the first circuit ran at every corner. The access,
  shortclock, powerup and weak-cell benches keep trapezoidal integration at
  reltol 1e-4. The power bench now prints its ngspice statistics too.

  In the CI run of commit 881dfc1, on gear, the operating point at ss still
  needed source stepping after dynamic and true gmin stepping had failed: it
  took about 13 minutes of the macro run at ss, and the power bench at ss,
  whose cap is 10 minutes, gave no figure. That bench's row at ss
  (supply_current_corners) is printed only. Taking the operating point with
  ``gminsteps=0`` or from a supply ramp, as the powerup bench does, has not
  been tried on these two benches.
