CI schedule and cost
====================

``make test`` spends almost all of its time in ``signoff run
signoff/passram.toml``, which ran 424 ngspice processes on the 8 cores in the
CI run of commit 3f1e324. The macro bench's twenty parts alone took 287 CPU
minutes there, almost two thirds of the whole, so CI's time is set by how well the runs are packed onto
the cores and by how much CPU each run needs. This page describes the
schedule, how its cost is measured and what the last CI run gave.

How the runs are scheduled
--------------------------

signoff runs one job a bench and condition in a slot of its own, and starts
the jobs in the order of the rows in the locked limits file, not in the
order of the benches in the configuration. In CI the first seven jobs are
therefore the access bench at the five corners and the macro bench at tt and
ss; the macro at ff, sf and fs starts as the first access runs end, about
five minutes later, and the N-curve and sense samples, power, leakage, the
model, the cold access crossings, powerup, the weak cells, the read path, the
self-test and the flow follow.

Every command bench but one runs one ngspice process at a time, so each job
is one process. The macro command is the exception. Its four parts run in
turn in its own slot, and a second part runs beside them only while the
command holds one of the extra slots, lock files beside the corners' run
folders that the macro commands of one signoff run share
(``passram/macro.py``). signoff runs on seven slots (``SLOTS`` in the
Makefile) and there is one extra slot, so no more than eight ngspice
processes run at once. A command that finds no free extra slot never waits:
it goes on with its parts in turn and asks again every 10 s, and its time cap
allows all four parts in turn.

Why seven slots and one extra
-----------------------------

``python3 -m passram.schedule RUNS.csv`` replays a run's measured CPU times
in signoff's start order for several splits of the eight processes between
signoff's slots and the extra slots, and prints the time the rows would take
if each run's CPU time were its wall time, which holds while no more
processes run than there are cores. With the CPU times of the twenty macro
parts (13.8 to 18.7 minutes each, run folders build/parts/step01 of commit
917d98a) and of the other benches from their ``signoff sim`` runs (weak
cells sim_weak1_tt to _fs of commits 70348f8 and 46ecefd, model sim_model1_tt
to _fs of 46ecefd, access sim_acc_op_ff to _fs of 1835892, power sim_pw_op_tt
to _fs of 6aaa679, powerup 3.5 minutes from runs pug_tt to pug_fs of commit
ed50861, and the N-curve and sense samples at about 3 and 7 CPU s, as a
``signoff sim`` run of two samples timed them on this machine), all
of which sum to about 470 CPU minutes, or 59 minutes of 8 cores:

======  =====  ================================  ====================
Slots   Extra  Second part of a macro command    Rows, minutes
======  =====  ================================  ====================
8       0      never                             68.3
7       1      while the extra slot is free      63.4
6       2      while an extra slot is free       63.3
5       3      while an extra slot is free       70.4
======  =====  ================================  ====================

Eight slots leave every macro corner to run its parts in turn, and ff then
ends last, at 68 minutes. With fewer slots the macro commands hold most of
them and the other benches queue behind. Seven slots and one extra slot and
six and two come out alike; the first is kept because it keeps the most
slots for the other benches. Giving the extra slot to the slowest corner
first instead of to the first that asks changes nothing, because the corners
that start late (sf and fs, about 59 CPU minutes each) end last either way.
The 59-minute floor is the cost of the runs themselves; only cheaper runs
lower it.

How the cost is measured
------------------------

CI starts ``python3 -m passram.processes build/ci_processes`` beside ``make
test``. Twice a second it counts the running ngspice processes and reads
each one's user and system time from ``/proc/PID/stat``; at the end it writes
every sample, every run with its folder, deck, start, end and CPU time, and a
cost table by bench and condition, and prints the peak count. A run that ends
between two samples loses at most half a second of CPU time, and a run
shorter than that may not be seen at all, which only the N-curve samples
come close to. The macro, weak-cell and model commands also take each of
their runs' CPU time from os.wait4 when the run ends (``passram/spice.py``),
and print it: the macro in each part's progress line, the other two as the
figure ``cpu_s``. ngspice's "Total analysis time" is wall time and is not
used.

The CI run of commit 3f1e324
----------------------------

``.ci/run`` on a clean clone of commit 3f1e324, with an empty HOME and the
machine otherwise idle, ended green: SIGNOFF PASS for the slice and SIGNOFF
OPEN for passram with read_bitline_swing alone failing, every fault caught.
``make test`` took 4825 s: about 100 s for the generated files, the slice's
layout, pytest and the slice's own sign-off, 3618 s for the rows and 1107 s
for the planted faults. That misses the 4200 s that the simulation budget
requires (the second recorded attempt, after 4659 s in the CI run of commit
6b64e1a) and the 3600 s aimed at before the retention work (the first
attempt), and the row ci_make_test_time in ``signoff/pending`` says so.

The sampler saw a peak of eight ngspice processes and never more than eight.
From 600 s to 3000 s the machine ran 7.95 processes on average, and eight
were running in 57% of all samples. After the macro's last parts, at about
3000 s, the rows ran 3.6 processes on average, and the faults 1.7.

The faults are the surprise of this run. signoff reran the model for the
sense-pair fault two corners at a time, and the model now runs its decks one
after another, so each corner took about 375 s of wall time and the fault
about 1100 s, against 425 s for the whole faults phase in the review's run of
commit c05e28f, when the model ran three decks side by side
(doc/failures/faults_model_in_turn.rst).

The CPU time of every run, user and system, in minutes (sampler of that run;
four runs that it counted twice at their exit are left out, a fault fixed
since):

========================  =====  =====  =====  =====  =====  ======
Bench                     tt     ss     ff     sf     fs     In all
========================  =====  =====  =====  =====  =====  ======
macro, four parts         60.0   51.7   63.8   60.0   51.9   287.3
access                    4.8    4.5    4.2    4.6    4.3    22.4
access, -40 C and 1.08 V  \-     4.1    \-     \-     4.2    8.4
power                     4.5    4.0    4.8    4.8    4.3    22.5
powerup                   4.0    3.7    3.9    3.9    3.6    19.1
weak cells, one run       3.9    3.2    3.6    4.0    3.5    18.2
model, six decks in turn  6.2    6.0    5.7    5.0    5.2    28.2
sense, 30 samples         3.2    2.8    3.1    3.0    2.9    15.0
ncurve, 30 samples        0.2    0.1    0.1    0.1    0.1    0.6
leakage, read path        0.2    0.2    0.2    0.2    0.2    1.1
slice and its offset      1.0    0.9    1.0    0.9    0.9    4.8
fault: sense pair, model  6.2    6.0    6.2    5.9    6.1    30.4
fault: output latch       0.1    0.1    0.1    0.1    0.1    0.6
========================  =====  =====  =====  =====  =====  ======

In all 458 CPU minutes in 424 runs; the self-test and the flow run no
ngspice. The macro's parts took 12.6 to 17.0 CPU minutes each, 287 minutes
for the twenty against 314 in the runs of build/parts/step01, which shared
the machine with other work. Replaying this run's CPU times in its own start
order (``python3 -m passram.schedule`` on its runs.csv) gives the rows 64.8
minutes with seven slots and one extra, against the 60.3 they took, and 58.0
minutes with six slots and two extra slots; six and two were not run.

What would lower it next
------------------------

The rows' own runs took about 422 CPU minutes, 53 minutes of 8 cores, and
the rows took 60.3 minutes, most of the difference in the tail after the
macro's last parts. The faults take the model's wall time
three times over. Running the model's independent decks (the offset search
and the whole-macro access run) beside its other steps whenever fewer than
eight ngspice processes run would bring each corner back to about 200 s, so
the faults phase to about 600 s. Six slots and two extra slots for the macro
would save about five minutes of the rows by the replay above. Below that
only cheaper runs help: the 0.1 ns step costs the macro parts 7 to 11% more
iterations than 0.5 ns (doc/failures/macro_part_time_step.rst).
