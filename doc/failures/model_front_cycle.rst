Error model's front end gave no timing at ss and fs
===================================================

Symptom
  In ``.ci/run`` on a clean clone of commit b5306a0, the model bench stopped
  at ss and at fs with "model_front printed no clk_wl_ns, wl_sae_ns,
  sae_edge_ps, wl_edge_ps", so none of the model's rows had a value at
  either corner. At tt, ff and sf the model ran through (access error 0.9 to
  1.6%, split error 1.0 to 1.9%).

Cause
  The front-end deck of ``passram/model.py`` writes row 15 and then reads
  it, and it put the two clock edges 4 ns apart, twice the macro's clock
  rate. The write cycle had been tried only at tt, where WL15 is up from
  1.4 to 2.4 ns and precharge returns at 3.4 ns. At ss (1.08 V, 125 C) WL15
  stayed up from 1.6 to 3.4 ns (waveform ``model_front.data`` of that run),
  precharge had not returned by the second edge at 4.8 ns, and the input
  latches, which open only after the precharge hold, missed it: no read
  started and the measures found no wordline and no SAE.

Fix
  The two edges are now one 125 MHz cycle apart (0.8 and 8.8 ns) and WE falls
  2 ns before the second, as in the access stimulus. The model now runs its
  front end at the macro's own clock rate, so it cannot ask for a cycle the
  specification does not. The write's own length at ss is the macro's, not
  the model's, and is judged by write_before_wordline_off.

  With the fix the model ran through at all five corners (runs model_tt,
  model_ss, model_ff, model_sf and model_fs, ``signoff sim`` of the
  uncommitted change on commit b5306a0, extracted slice, five runs and one
  other sharing the 8 cores, 622 to 675 s of wall time each): CLK to WL15
  is 0.496 ns at tt (0.495 before) and 0.784 ns at ss, model_access_agreement
  is 0.80 to 1.41%, and model_offset_sigma is 7.66 to 8.67 mV.

Lesson
  A change to a deck is run at every corner before it is committed, not at
  tt alone.
