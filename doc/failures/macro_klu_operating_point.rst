Macro operating point with KLU and source stepping
==================================================

Symptom
  The 16-cycle macro run (``benches/macro_short.sp``) with ``.options klu``
  and ``gminsteps=0``, gear at reltol 2e-3, commit a73a6a9, extracted slice:
  at tt ngspice printed "source stepping failed", went on with a transient
  operating point and stopped there on "Transient op failed, timestep too
  small" after 135 CPU s (``signoff sim`` run build/sim_macro16_tt). At ff
  the same happened, but the transient operating point finished and the run
  read every bit right (build/sim_macro16_ff). Its operating point had the WE
  latch's node ``xmac.xctl.we_s`` at 0.2 uV, where its ``.ic`` asks for the
  supply, so the run did not start idle as the bench states. At ss source
  stepping completed.

Cause
  Source stepping with the KLU solver. The same operating point alone (a
  0.2 ns transient) at tt failed source stepping with KLU at reltol 1e-3 too,
  and the transient operating point again left ``we_s`` at 86 nV (run
  build/sim_opA_tt), while with the default sparse solver at reltol 2e-3 source
  stepping completed in 747 iterations and 116 CPU s (build/sim_opB_tt). So the
  solver, not the tolerance, breaks source stepping here. ngspice does not stop
  when it falls back to a transient operating point, and that fallback does not
  hold the ``.ic`` nodes.

Fix
  With KLU the macro parts and the 16-cycle run leave gmin stepping on. Dynamic
  gmin stepping with KLU at reltol 2e-3 found the idle operating point at every
  corner in 761 to 791 iterations and 64 to 69 CPU s (runs build/sim_opC_tt,
  _ss, _ff, _sf and _fs), about half of what source stepping took, and held
  every ``.ic`` (``we_s`` at the supply, ``acc`` at 0). ``passram/macro.py``
  fails a part whose log shows the fallback ("Transient op started").
