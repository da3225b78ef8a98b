Power-up run stopped at sf
==========================

Symptom
  In the CI run of commit ed50861 the powerup bench at sf stopped 2.84 ns
  into the run with "Timestep too small ... trouble with node
  xmac.xctl.clk_n", so powerup_flop_clear and powerup_read_data had no value
  at sf and the spec group ended in ERROR. The run at the other four corners
  went through, and the same bench at sf had given 6.0e-4 V in the CI run of
  commit 48cd2bc, before the read mux and replica change of commit 4178598.
  The stop is reproduced by ``signoff sim signoff/passram.toml powerup
  --corner sf`` on commit ed50861 (55 s).

Cause
  The bench used trapezoidal integration with a 0.5 ns maximum step. Just
  after the 2 ns supply ramp, with the access flop pushed to power up set,
  the control block switches while its supply is still settling, and
  trapezoidal integration, which has no damping, cut its step down to
  6e-22 s on CLK_N. This is the solver, not the circuit: the same deck ran
  through at sf with gear (214.5 s, ACCESS at 2.9 mV after the ramp, no
  wrong read) and with trapezoidal integration and a 20 ps maximum step
  (207.6 s, 1.9 mV, no wrong read), copies of the deck of that run.

Fix
  The powerup bench uses gear, as the macro and power benches do. With that change ``signoff sim signoff/passram.toml powerup`` on
  commit ed50861 (runs pug_tt to pug_fs, extracted slice, one at a time)
  gave ACCESS at 0.13, -0.008, 0.039, 2.9 and 0.21 mV at tt, ss, ff, sf and
  fs, and no wrong read at any of them.

Lesson
  A change to a block is followed by every bench that starts it from an
  unusual state at every corner, not only the access sequence.
