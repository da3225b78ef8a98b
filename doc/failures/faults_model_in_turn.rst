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
  Not made yet. The model's offset search and its whole-macro access run
  depend on none of its other steps, so they can run beside them whenever
  fewer than eight ngspice processes run on the machine. That would bring
  the faults phase back to about 600 s without crowding the rows. The CPU
  time is unchanged either way (6.2 CPU minutes a corner at tt in that run).
