CI schedule and cost
====================

``make test`` spends almost all of its time in ``signoff run
signoff/passram.toml``, which ran 435 ngspice processes on the 8 cores in the
CI run of commit d809b84. The macro bench's twenty parts alone took 316 CPU
minutes there, almost two thirds of the whole, so CI's time is set by how well the runs are packed onto
the cores and by how much CPU each run needs. This page describes the
schedule, how its cost is measured and what the last CI run gave.

How the runs are scheduled
--------------------------

signoff runs one job a bench and condition in a slot of its own, and starts
the jobs in the order of the rows in the locked limits file, not in the
order of the benches in the configuration. It runs on six slots (``SLOTS``
in the Makefile), so in CI the first six jobs are the access bench at the
five corners and the macro bench at tt; the macro at ss, ff, sf and fs starts
as the access runs end, about five minutes later, and the N-curve and sense
samples, power, leakage, the model, the cold access crossings, powerup, the
weak cells, the read path, the self-test and the flow follow one slot at a
time as slots free.

Two commands start more than one ngspice process. The macro command runs its
four parts in turn in its own slot, and a second part beside them only while
it holds one of two extra slots, lock files in the run's spec folder that
the macro and model commands of one signoff run share (``passram/slots.py``);
it asks for one every 10 s. The model runs its chain of decks (front end,
SAE to Q, split sweep) in its own slot, and its N-curve sweeps, offset search
and whole-macro access run, which need nothing from the chain, beside it for
each extra slot that is free when it starts; a deck that finds none runs
after the chain. Every other command and every plain deck runs one process at
a time. Six slots and two extra slots make at most eight ngspice processes.
No command waits for an extra slot before it starts, and the macro's time cap
allows its four parts in turn.

A planted fault runs its own ``signoff run`` in a copy of the project with
its own spec folder, and so its own two extra slots. signoff gives each of
the three faults' runs the slots divided by the number of faults, two, so the
sense-pair fault runs the model two corners at a time, each corner with the
extra slots it finds free.

Why six slots and two extra
---------------------------

``python3 -m passram.schedule RUNS.csv`` replays a CI run's measured CPU
times in signoff's start order for several splits of the eight processes
between signoff's slots and the extra slots, and prints the time the rows
would take if each run's CPU time were its wall time, which holds while no
more processes run than there are cores. A macro command's parts may run two
at a time; the model's chain is one part and each of its other decks
another; every other job runs its processes in turn. On the runs of the CI
run of commit d809b84 (build/ci_processes/runs.csv of that run, 463 CPU
minutes in the rows):

======  =====  ==================================  ====================
Slots   Extra  Extra slots go first to             Rows, minutes
======  =====  ==================================  ====================
8       0      \-                                  70.6
7       1      the job that started first          69.1
7       1      the macro at ff                     67.5
6       2      the job that started first          64.2
6       2      the macros at ff and tt             65.3
5       3      the job that started first          68.9
======  =====  ==================================  ====================

With eight slots every macro corner runs its parts in turn and ends last.
With fewer slots the macro commands hold most of them and the other benches
queue behind one or two free slots, which is what bounds five slots and
three extra. Six and two come out best, and the extra slots go to whichever
command asks first. The floor is the rows' CPU time on 8 cores, 58 minutes
in that run, so the schedule leaves about six minutes on the table, mostly
in the last quarter hour, when the macro at sf, which had run three of its
parts in turn, still runs and fewer than eight processes run.

How the cost is measured
------------------------

CI starts ``python3 -m passram.processes build/ci_processes`` beside ``make
test``. Twice a second it counts the running ngspice processes and reads
each one's user and system time from ``/proc/PID/stat``; at the end it writes
every sample, every run with its folder, deck, start, end and CPU time, and a
cost table by bench and condition, and prints the peak count. A run that ends
between two samples loses at most half a second of CPU time, and a run
shorter than that may not be seen at all, which only the N-curve samples
come close to (144 of 150 were seen in the run below). The macro, weak-cell
and model commands also take each of their runs' CPU time from os.wait4 when
the run ends (``passram/spice.py``), and print it: the macro in each part's
progress line, the other two as the figure ``cpu_s``. ngspice's "Total
analysis time" is wall time and is not used.

The CI run of commit d809b84
----------------------------

``.ci/run`` on a clean clone of commit d809b84, with an empty HOME and the
machine otherwise idle, ended green: SIGNOFF PASS for the slice and SIGNOFF
OPEN for passram with read_bitline_swing alone failing, every fault caught,
and every figure as in the CI run of commit 3f1e324. ``make test`` took
4539 s: about 120 s for the generated files, the slice's layout, pytest and
the slice's own sign-off, 3805 s for the rows and 614 s for the planted
faults. That misses the 4200 s that the simulation budget requires and the
3600 s aimed at before the retention work, and the row ci_make_test_time in
``signoff/pending`` says so.

The sampler saw a peak of eight ngspice processes and never more. From 600 s
to 3000 s the machine ran 7.93 processes on average, and eight were running
in 93% of those samples; from 3000 s to the end of the rows, 5.9; in the
faults, 3.2. The faults took 614 s against 1107 s in the run of commit
3f1e324, because the model now runs its independent decks beside its chain
(doc/failures/faults_model_in_turn.rst): a corner took 2.4 to 6.4 minutes of
wall time, depending on the extra slots it found free.

The CPU time of every run, user and system, in minutes (sampler of that run):

========================  =====  =====  =====  =====  =====  ======
Bench                     tt     ss     ff     sf     fs     In all
========================  =====  =====  =====  =====  =====  ======
macro, four parts         67.3   57.3   69.4   63.7   58.3   316.0
access                    5.0    4.8    4.8    4.8    4.9    24.3
access, -40 C and 1.08 V  \-     4.6    \-     \-     4.5    9.1
power                     5.0    4.4    4.5    4.2    4.3    22.4
powerup                   4.2    3.3    3.9    4.3    3.9    19.6
weak cells, one run       3.6    3.2    3.9    4.5    3.8    18.9
model, six decks          7.0    6.7    6.6    6.1    6.5    32.8
sense, 30 samples         3.3    3.8    3.6    3.1    3.8    17.5
ncurve, 30 samples        0.2    0.2    0.2    0.2    0.2    0.8
leakage, read path        0.3    0.3    0.4    0.2    0.2    1.4
slice and its offset      1.2    1.2    1.0    1.3    1.1    5.7
fault: sense pair, model  6.2    6.6    6.7    6.5    6.6    32.4
fault: output latch       0.1    0.1    0.1    0.1    0.1    0.6
========================  =====  =====  =====  =====  =====  ======

In all 502 CPU minutes in 435 runs; the self-test and the flow run no
ngspice. The leakage row includes the run at ff and 27 C. The macro's parts
took 14.1 to 18.4 CPU minutes each, 316 minutes for the twenty against 287 in
the CI run of commit 3f1e324 (7 slots and one extra slot) and 314 in the runs
of build/parts/step01 (doc/solver_settings.rst); the decks are the same, so
the same run's CPU time varies by up to 10% from one CI run to the next on
this machine; what makes it vary was not measured. Against that run the access
bench took 8% more, the sense samples and the model 17% and 16% more, the
weak cells and powerup 4% and 3% more, and power the same.

CI runs of the same schedule
----------------------------

========  ==========  ======  ======  ===================================
Commit    make test   Rows    Faults  Schedule
========  ==========  ======  ======  ===================================
3f1e324   4825 s      3618 s  1107 s  7 slots, 1 extra slot for the macro;
                                      model decks in turn
916fce1   5222 s      4049 s  1050 s  the same
d809b84   4539 s      3805 s  614 s   6 slots, 2 extra slots for the macro
                                      and the model; model decks beside
                                      its chain
67d2b93   4598 s      3864 s  602 s   the same as d809b84
9d88320   4507 s      4023 s  375 s   the same, with the drv bench and
                                      the model's DRV decks
b822b5c   4572 s      3938 s  501 s   the same as 9d88320, the powerup
                                      step bounded at 0.1 ns
========  ==========  ======  ======  ===================================

The CI run of commit 9d88320 added the drv bench's 38 blocks (38.1 CPU
minutes, 39 to 97 s a block) and the model's two DRV decks (about 30 CPU s a
corner, beside its chain); the rows' runs took 485 CPU minutes and the rows
4023 s, bounded by the macro at sf, whose parts took 75.9 CPU minutes there.
The drv runs come last in signoff's order and filled the slots that the other
benches left while the macro ran. The faults took 375 s. That run ended in
SIGNOFF FAIL on the powerup bench at sf (doc/failures/powerup_gear_sf.rst).
In the CI run of commit b822b5c, with the powerup step bounded at 0.1 ns,
the rows took 3938 s, bounded by the macro at sf (78.3 CPU minutes), and the
faults 501 s; the sense-pair fault's model took 26.1 CPU minutes against
21.2 for both faults before, and the drv bench 41.6 CPU minutes for the
same 38 blocks. The README gives that run's cost bench by bench.

What would lower it next
------------------------

The rows' own runs took 463 CPU minutes, 58 minutes of 8 cores, and the rows
took 63.4 minutes, so no schedule can take much more than five minutes off
them; only cheaper runs can. The macro parts are 68% of the rows' CPU. Their
step is bounded at 0.1 ns because a write's slow edges through the write
extension into the access flop's clear stopped parts on a time step at 0.5
ns, and the bound costs them 7 to 11% more iterations
(doc/failures/macro_part_time_step.rst); sharper edges there, a design change
with its own comparison, would let the step grow again. KLU saved about 7% of
the 16-cycle run but stopped parts at ss and fs at the 0.5 ns step, and has
not been tried at 0.1 ns. The faults phase runs the model at five corners on
two of signoff's slots and two extra slots, so it uses about three of the 8
cores for ten minutes.
