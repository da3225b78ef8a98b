Planted faults slowed by the model's decks in turn
==================================================

Symptom
  In the CI run of commit 3f1e324 the planted faults took 1107 s of the 4825 s
  of ``make test``, against 425 s in the review's run of commit c05e28f. The
  sampler showed 1.7 ngspice processes running on average during the faults.

Cause
  The sense-pair fault reruns the model, and signoff ran the model's corners
  two at a time in that phase, so the fault took three rounds. The model had
  been made to run its six decks one after another, so that it would not
  crowd the machine while the rows run it beside seven other jobs. Each
  corner then took about 375 s of wall time in the faults, where the same
  command with three decks side by side had taken 170 to 211 s. Running the
  decks in turn suits the rows, where every core is busy, and costs the
  faults phase, where most cores are idle.

Fix
  The model's N-curve sweeps, offset search and whole-macro access run need
  nothing from its other decks. Each now runs beside the chain front end, SAE
  to Q and split sweep while the command holds one of the two extra slots
  that it shares with the macro command (``passram/slots.py``), and after the
  chain where none is free, so the machine still runs no more than eight
  ngspice processes: signoff runs on six slots. Every figure is computed
  after the decks have ended, in the same order as before.

  At tt on a machine otherwise idle the command printed the same 34 figures
  to the last digit with its decks in turn (signoff sim run build/base/model_tt,
  commit 916fce1) and side by side (run build/lanes/model_tt, commit d809b84,
  both extra slots free): 355 and 358 CPU s, 360 and 149 s of wall time. The
  decks took 10 s (N-curve), 100 s (front end), 28 s (SAE to Q), 116 s
  (offset search), 19 s (split sweep) and about 84 s (access run) in the
  first run, so the chain of 147 s bounds a corner with two extra slots, and
  about 200 s with one.

  In the CI run of commit d809b84 the planted faults took 614 s against
  1107 s. Each model corner of the sense-pair fault took 2.4 to 6.4 minutes
  of wall time, as it found two, one or no extra slot free when it started;
  at most eight ngspice processes ran at once (doc/ci_cost.rst).
