CI schedule and cost
====================

``make test`` spends almost all of its time in ``signoff run
signoff/passram.toml``, whose rows run about 330 ngspice processes on the 8
cores. The macro bench's twenty parts alone take about 314 CPU minutes, two
thirds of the whole, so CI's time is set by how well the runs are packed onto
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
917d98a) and of the other benches from their ``signoff sim`` runs, all of
which sum to about 470 CPU minutes, or 59 minutes of 8 cores:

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

CI_RESULTS
