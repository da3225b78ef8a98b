Solver settings of the whole-macro benches
==========================================

The whole-macro benches spend about 90% of their time evaluating the kit's MOS
models, so their cost follows the number of Newton iterations. A setting that
saves iterations can also change what a bench measures, so each one below was
compared with its bench's reference setting at every corner before it was
kept. Iteration and timepoint counts do not depend on the machine's load; CPU
seconds do, and every run here shared the 8 cores with up to seven other
simulations. Every run is a ``signoff sim`` run on the extracted slice (column
0 of each bit from the drawn layout, every other block on its schematic), and
each figure is read from its run's log (``rusage all``) or its printed
figures.

Macro bench
-----------

The macro bench (``python3 -m passram.macro``) writes each pattern over the
other and reads it back in four parts a corner, each 32 writes and 32 reads at
125 MHz on one half of the words (rows 0 to 7 or rows 8 to 15). Its parts run
gear at reltol 2e-3 on the default solver with the step bounded at 0.1 ns, and
their operating point goes straight to source stepping (below). The inputs
move 0.5 ns after the clock's falling edge instead of 2 ns before the rising
one. The clock itself is the same 125 MHz
clock with 4 ns high. The comparison below was made with KLU, which the parts
first used; with KLU, parts at ss and fs later stopped on a time step
(doc/failures/macro_part_time_step.rst), so the parts left it. Cut short past
the stops, the same part decks ran through on the default solver at reltol
2e-3 where KLU had stopped. A part that still stops on a time step is run
again at gear reltol 1e-3 with KLU and gmin stepping, then at gear reltol 1e-3
with gmin stepping alone (row macro_parts_rerun). Each differs from the first
setting in its solver and in its operating-point stepping, because ngspice on
one thread repeats a run exactly.

The reference is the setting that the macro bench had before: gear at reltol
1e-3, the default sparse solver, source stepping (``gminsteps=0``) and the
inputs 2 ns before the rising edge. Both were run on the 16-cycle macro run
(eight writes and eight reads of words 0 to 7, ``benches/macro16.toml``): the
reference as bench ``macro16_reference`` and the parts' setting as bench
``macro16``. Each read's clock-to-Q is taken on every bit that the read moves
(26 bit transitions a run), from CLK to Q at half the supply
(``passram.readback --clock-to-q``).

Each cell of the table gives the reference first, then the parts' setting
with the inputs exactly on the falling edge (4 ns before the rising one, the
first setting tried), then the setting that was kept, with the inputs 0.5 ns
after the falling edge. The clock-to-Q range is the reference's, and its
change is the largest over the 26 transitions, against the reference.

======  ================  ==============  ============================  ======================  =====================  ===============  ===================
Corner  Bits right of 32  Clock-to-Q, ns  Largest clock-to-Q change, %  Transient iterations    Timepoints             CPU s            Fewer iterations, %
======  ================  ==============  ============================  ======================  =====================  ===============  ===================
tt      32 / 32 / 32      0.942 to 0.986  0.26 / 0.48                   12,697 / 8,912 / 9,561  2,899 / 1,775 / 1,991  402 / 236 / 298  25
ss      32 / 32 / 32      1.517 to 1.589  0.44 / 0.43                   11,983 / 9,342 / 9,043  2,689 / 1,719 / 1,853  341 / 247 / 254  25
ff      32 / 32 / 32      0.624 to 0.651  0.14 / 0.13                   12,500 / 9,280 / 9,816  2,950 / 1,960 / 2,150  487 / 241 / 267  21
sf      32 / 32 / 32      1.221 to 1.268  0.87 / 0.83                   12,512 / 9,803 / 9,801  2,817 / 1,777 / 1,942  388 / 249 / 273  22
fs      32 / 32 / 32      1.208 to 1.275  0.58 / 0.58                   11,435 / 8,852 / 8,793  2,613 / 1,686 / 1,827  324 / 229 / 276  23
======  ================  ==============  ============================  ======================  =====================  ===============  ===================

The kept setting saves 21 to 25% of the transient iterations and 30 to 40% of
the timepoints at every corner. Its operating point (gmin stepping with KLU)
takes about as many iterations as source stepping did, about 700, but 65 to
89 CPU s against 93 to 129 s, so the 16-cycle run took 254 to 298 CPU s
against 324 to 487 s.

A setting is kept only if every bit reads back right at every corner and every
clock-to-Q stays within 2% of the reference. Both settings held at every
corner, the largest change being 0.87% at sf. Reltol 2e-3 stays well short of
5e-3, at which the 16-cycle run read 6 and 12 of 32 bits wrong in the timing
runs of commit 169ce0f.

Two things went wrong on the way, and both are now caught:

* With KLU, source stepping failed at tt and ff and ngspice fell back to a
  transient operating point, which left the WE latch clear against its
  ``.ic`` (doc/failures/macro_klu_operating_point.rst). With gmin stepping the
  operating point converged at every corner and held every ``.ic``, and the
  macro command fails a part whose log shows that fallback.
* With the inputs moving exactly on the clock's falling edge (4 ns setup), the
  16-cycle run passed at every corner, but the whole-macro part
  checkerboard_lower stopped at tt on "Timestep too small" at node clk at
  217.3 ns, 0.29 ns after a falling edge that coincided with the address and
  data change (run build/sim_macro_tt, commit eea8ea7). The same part deck
  with the inputs 0.5 ns after the falling edge ran through with every bit
  right (727 CPU s, 38,965 iterations in all), and so did the deck with the
  edges together on the default sparse solver at reltol 2e-3 (841 CPU s,
  36,232 iterations). The inputs therefore move 0.5 ns after the falling edge, and
  the 16-cycle comparison above was repeated with that stimulus.

Whole macro at tt and ff
------------------------

The whole bench ran at tt and ff on commit 8393104 (signoff sim runs
build/sim_macro2_tt and build/sim_macro2_ff). Every part read back every bit,
and the command printed bit_errors 0, bits_checked 512 and clock_mhz 125 at
both corners. Each command took 29 minutes of wall time with its two parts at
a time, against a single run of 67.0 (tt) and 86.6 (ff) CPU minutes before (CI
run of commit ed50861).

======  ==================  =================  ====================  ==========  ===============
Corner  Part                Bits right of 128  Transient iterations  Timepoints  CPU s (minutes)
======  ==================  =================  ====================  ==========  ===============
tt      checkerboard_lower  128                38,246                7,899       746 (12.4)
tt      checkerboard_upper  128                38,359                7,916       759 (12.6)
tt      inverse_lower       128                38,399                7,919       917 (15.3)
tt      inverse_upper       128                38,355                7,910       960 (16.0)
ff      checkerboard_lower  128                38,924                8,500       795 (13.2)
ff      checkerboard_upper  128                39,038                8,521       800 (13.3)
ff      inverse_lower       128                38,876                8,494       947 (15.8)
ff      inverse_upper       128                38,969                8,511       937 (15.6)
======  ==================  =================  ====================  ==========  ===============

Every part stays within 16 CPU minutes, the largest by less than a second.
The four parts of a corner take the same iterations within 0.5%, yet the
second pair took about 20% more CPU time than the first. The machine's load
average stayed between 7 and 7.5 through both runs, so a part's CPU time
depends on what shares the machine, and its iterations are the figure to
compare. An earlier run at ff with the inputs on the falling edge
(build/sim_macro_ff, commit eea8ea7) read every bit right too, in 37,087 to
37,519 transient iterations and 761 to 777 CPU s a part.

Macro parts with the step at 0.1 ns
-----------------------------------

With the step grown to 0.5 ns, parts at ss and fs stopped on a time step
inside a write's slow edges (doc/failures/macro_part_time_step.rst), so the
parts' maximum step is now 0.1 ns, with source stepping straight away for
their operating point. All twenty parts were run at that first setting, each
deck as ``passram/macro.py`` writes it from benches/macro.sp of commit
917d98a (extracted slice), run once with ngspice on one thread outside
signoff, in run folders build/parts/step01/CORNER/PART, at most five at a
time. The CPU time is the ngspice process's user and system time from
``os.wait4``, with the machine's load average between 6 and 8 of
its 8 cores.

======  ==================  ==========  =======  ====================  ==========  ===============
Corner  Part                Bits wrong  Stopped  Transient iterations  Timepoints  CPU s (minutes)
======  ==================  ==========  =======  ====================  ==========  ===============
tt      checkerboard_lower  0 of 128    no       40,926                9,703       998 (16.6)
tt      checkerboard_upper  0 of 128    no       40,898                9,697       985 (16.4)
tt      inverse_lower       0 of 128    no       40,933                9,705       970 (16.2)
tt      inverse_upper       0 of 128    no       40,898                9,703       975 (16.3)
ss      checkerboard_lower  0 of 128    no       34,725                8,334       902 (15.0)
ss      checkerboard_upper  0 of 128    no       34,725                8,333       978 (16.3)
ss      inverse_lower       0 of 128    no       34,726                8,334       1001 (16.7)
ss      inverse_upper       0 of 128    no       34,735                8,334       897 (14.9)
ff      checkerboard_lower  0 of 128    no       43,065                10,729      983 (16.4)
ff      checkerboard_upper  0 of 128    no       43,029                10,739      1036 (17.3)
ff      inverse_lower       0 of 128    no       42,968                10,707      1122 (18.7)
ff      inverse_upper       0 of 128    no       43,067                10,742      952 (15.9)
sf      checkerboard_lower  0 of 128    no       39,035                8,984       908 (15.1)
sf      checkerboard_upper  0 of 128    no       38,985                8,990       872 (14.5)
sf      inverse_lower       0 of 128    no       39,034                8,987       853 (14.2)
sf      inverse_upper       0 of 128    no       38,961                8,985       883 (14.7)
fs      checkerboard_lower  0 of 128    no       35,371                8,483       923 (15.4)
fs      checkerboard_upper  0 of 128    no       35,345                8,481       890 (14.8)
fs      inverse_lower       0 of 128    no       35,362                8,481       826 (13.8)
fs      inverse_upper       0 of 128    no       35,338                8,480       871 (14.5)
======  ==================  ==========  =======  ====================  ==========  ===============

Every part ran through at its first setting with every bit right, so no part
would have been run again, and the parts read 0 of 512 bits wrong at every
corner. The four parts of a corner take the same iterations within 0.3%. The
bounded step costs iterations: at tt 40,898 to 40,933 against 38,246 to
38,399 with the step at 0.5 ns (run sim_macro2_tt above, 7%), and at ff
42,968 to 43,067 against 38,876 to 39,038 (run sim_macro2_ff, 11%). At ss
and fs no whole run at 0.5 ns was recorded with its iterations. A part took
13.8 to 18.7 CPU minutes, and the twenty 314 CPU minutes, 59 to 68 a corner
(tt 65.5, ss 63.0, ff 68.2, sf 58.6, fs 58.5). That is 16% more than
sim_macro2_tt (56.4 CPU minutes) and 18% more than sim_macro2_ff (58.0), for
7% and 11% more iterations. Those runs had KLU, which saved about 7% of the
16-cycle run in matrix factor and solve, and their CPU figures came from the
logs' analysis time at a load of about 7.5, so the rest of the gap is the
solver and the machine's load.

Power and powerup benches
-------------------------

The power bench (16 cycles alternating write and read, rows supply_current
and supply_current_corners) and the powerup bench (supply ramp with the access
flop set, then the access sequence; rows powerup_flop_clear and
powerup_read_data) may move to gear at reltol 2e-3 with KLU only where every
figure they print stays within 1% (currents, times) or 3 mV (levels) of their
reference at every corner. Times that the benches print as instants (such as
the 50% crossing of Q) are compared as delays from their clock edge.

The power bench keeps gear at reltol 1e-3 and takes KLU, with gmin stepping
for its operating point as on the macro. It prints the current and the energy
a cycle, the charge drawn from VDD and from VDDA over its window, the two clock
edges that bound the window and the count of missed initial conditions. At
reltol 2e-3 with KLU the current and the energy stayed within 0.78% at every
corner, but the VDDA charge, which the bench prints as a figure of its own,
moved by 1.12% at ss (-4.683e-13 against -4.631e-13 C) and by 0.98% at sf, so
reltol 2e-3 fails the 1% bound. Each cell of the table gives reltol 1e-3 with
the default solver, then reltol 2e-3 with KLU.

======  ===============  =========  ==================  =========  ====================  =============  =========
Corner  Current, mA      Change, %  Energy a cycle, pJ  Change, %  Transient iterations  Timepoints     CPU s
======  ===============  =========  ==================  =========  ====================  =============  =========
tt      0.2284 / 0.2280  -0.19      2.193 / 2.188       -0.19      12,445 / 9,611        2,870 / 2,007  383 / 253
ss      0.2007 / 0.2008  +0.06      1.734 / 1.735       +0.06      12,077 / 9,010        2,684 / 1,857  339 / 286
ff      0.2595 / 0.2586  -0.34      2.740 / 2.731       -0.34      12,459 / 9,619        2,930 / 2,091  474 / 304
sf      0.2018 / 0.2013  -0.21      1.743 / 1.740       -0.21      12,276 / 9,924        2,793 / 1,956  370 / 291
fs      0.2102 / 0.2118  +0.78      1.816 / 1.830       +0.78      11,349 / 9,000        2,609 / 1,852  344 / 256
======  ===============  =========  ==================  =========  ====================  =============  =========

KLU alone at reltol 1e-3 left the figures equal at tt: the same 12,445
transient iterations and 2,870 timepoints, the current 0.228397 against
0.228398 mA, the VDD charge equal to five digits and the VDDA charge within
0.03%. That run took 310 CPU s against 383 (build/sim_pw_k_tt).

The powerup bench keeps its reference, gear at reltol 1e-4 without KLU. It
prints the access sequence's figures, and at reltol 2e-3 with KLU at tt
(4,136 transient iterations against 11,435, 85 CPU s against 223) the access
time moved from 1.0231 to 1.0525 ns (2.9%), the split at SAE from 220.7 to
204.0 mV (16.8 mV), the bitline swing at wordline fall by 34 mV and the flop's
peak after the ramp by 16 mV. One corner was enough to rule the setting out.
KLU alone at reltol 1e-4 at tt did not leave the figures equal either (the
access time 1.0232 against 1.0231 ns, sense_done_ps 172.9 against 173.1 and
an SBL level 2.1 mV lower) and saved 1.6 of 223 CPU s, so the bench does not
take it. Its two rows gave no wrong read in all three runs, and ACCESS after
the ramp at 1.29e-04 V (reference and KLU) and 0.98e-04 V (reltol 2e-3).

Operating points
----------------

Every whole-macro deck starts idle from ``.ic`` states, and its transient
starts from an operating point that holds them. With ``itl1=500`` ngspice
first tries Newton on the whole macro directly, which never converges here,
and only then steps. The cheaper settings below were compared with each
deck's own at every corner on the deck cut to a 2 ps transient, whose first
point is the initial transient solution (``python3 -m passram.opcheck``). A
setting is kept only if every node of that solution (901 nodes on the macro
part, the devices' inner nodes aside) stays within 1 mV of the deck's own
setting, every ``.ic`` node within 1 mV of its value, and the log shows no
fallback to a transient operating point. The CPU time is the user and system
time of the ngspice process, with the machine loaded to 5 to 8 of its 8 cores,
and the operating point's Newton iterations (the run's iterations less the
transient's) do not depend on that load.

Each cell gives CPU s / operating-point iterations / the largest node change
against the deck's own setting in mV (0 where it is below 0.5 uV). The
candidates keep the deck's own solver and each change one thing: ``itl1=50``
keeps the deck's stepping, ``noopiter`` skips the direct attempt and goes to
gmin stepping (dynamic) or, with ``gminsteps=0``, to source stepping alone.

The macro parts stepped their sources after the direct attempt. Every input
pin sits at 0 V at t = 0 in all four parts, so the parts of one start state
share their operating point, and the checkerboard_lower and inverse_lower
decks stand for the two.

==================  ======  ===============  ============  =======================  =========================
Deck                Corner  itl1=500 before  itl1=50       noopiter, gmin stepping  noopiter, source stepping
==================  ======  ===============  ============  =======================  =========================
checkerboard parts  tt      131 / 700        73 / 300 / 0  45 / 218 / 0.136         41 / 199 / 0
checkerboard parts  ss      127 / 594        43 / 194 / 0  56 / 246 / 0.320         24 / 93 / 0
checkerboard parts  ff      166 / 706        75 / 306 / 0  51 / 204 / 0.135         48 / 205 / 0
checkerboard parts  sf      167 / 825        76 / 425 / 0  49 / 216 / 0.138         76 / 324 / 0
checkerboard parts  fs      123 / 635        49 / 235 / 0  51 / 221 / 0.026         28 / 134 / 0
inverse parts       tt      144 / 674        63 / 274 / 0  45 / 218 / 0.009         33 / 137 / 0
inverse parts       ss      123 / 594        47 / 194 / 0  55 / 246 / 0.320         27 / 93 / 0
inverse parts       ff      156 / 706        74 / 306 / 0  50 / 204 / 0.135         45 / 205 / 0
inverse parts       sf      175 / 825        95 / 425 / 0  51 / 216 / 0.138         66 / 324 / 0
inverse parts       fs      125 / 635        56 / 235 / 0  53 / 221 / 0.026         32 / 134 / 0
==================  ======  ===============  ============  =======================  =========================

Source stepping without the direct attempt gives the parts' own initial
solution to well below a microvolt at every corner, in 93 to 324 iterations
against 594 to 825, and took 24 to 76 CPU s against 123 to 175 s. At sf it
takes more iterations than gmin stepping (324 against 216), but fewer over
the five corners, and it is the only candidate besides ``itl1=50`` that
leaves the solution as it was. The parts now use it (benches/macro.sp).
Gmin stepping moves the access flop's master node ``xmac.xctl.m2_0`` by up
to 0.32 mV, within the bound but not the same solution.

The power bench stepped gmin after the direct attempt, on KLU. Its
comparison, with the same cells as above:

======  ===============  ============  =======================  =========================
Corner  itl1=500 before  itl1=50       noopiter, gmin stepping  noopiter, source stepping
======  ===============  ============  =======================  =========================
tt      88 / 722         40 / 322 / 0  28 / 221 / 0             127 / fell back
ss      82 / 747         41 / 347 / 0  37 / 246 / 0             20 / 94 / 0.332
ff      73 / 706         44 / 306 / 0  28 / 205 / 0             126 / fell back
sf      30 / 219         33 / 219 / 0  27 / 216 / 0             34 / 254 / 0.138
fs      82 / 726         43 / 326 / 0  30 / 225 / 0             23 / 135 / 0.027
======  ===============  ============  =======================  =========================

With KLU, source stepping fell back to a transient operating point at tt and
ff and left ``xmac.xctl.we_s`` at 0 V against its ``.ic``, as on the macro
parts before (doc/failures/macro_klu_operating_point.rst), so it is out. Gmin
stepping without the direct attempt gives the bench's own initial solution at
every corner in 205 to 246 iterations against 219 to 747, and the bench now
takes it (``noopiter``). At sf the direct attempt gave up after a few
iterations, so little changes there.

The power bench was then run with it at every corner (``signoff sim
signoff/passram.toml power --corner C -j 1``, run folders build/sim_pw_op_C on
commit 6aaa679, extracted slice). Its supply current against the README's
figure from the CI run of commit 6b64e1a (the circuit is unchanged since),
with the transient iterations and the CPU time of the whole command:

======  ==================  ===========  =========  ====================  =====
Corner  Current before, mA  Current, mA  Change, %  Transient iterations  CPU s
======  ==================  ===========  =========  ====================  =====
tt      0.229               0.2289       -0.03      12,556                274
ss      0.201               0.2011       +0.04      12,021                299
ff      0.260               0.2601       +0.05      12,518                292
sf      0.202               0.2024       +0.19      12,284                264
fs      0.211               0.2108       -0.10      11,281                259
======  ==================  ===========  =========  ====================  =====

Every current agrees with the CI run to the three digits the README prints
(the largest gap, 0.19% at sf, is within that rounding), and the bench now
takes 259 to 299 CPU s a corner.

The access bench, also on KLU with gmin stepping, came out the same way at
its seven conditions, and its figures are compared in
doc/solver_settings_access.rst.

The powerup bench uses ``uic`` and has no operating point. Its deck cut to
2 ps at tt took 36 iterations in all, every one of them a transient
iteration, and 8 CPU s, and its log holds no initial transient solution, so
it keeps its setting.

Runs
----

Every run below is ``signoff sim`` with ``--corner C`` for each corner C, its
output folder named after it, on the commit given, except build/op and
build/parts, whose decks were written and run outside signoff with ngspice on
one thread. Benches of
``build/variants/`` are the committed power and powerup decks with only their
``.options`` line changed, and ``build/optest/`` holds the 16-cycle deck cut
to its operating point.

=========================================  ===================================================================  =======
Run folders                                Bench and setting                                                    Commit
=========================================  ===================================================================  =======
build/sim_macro16_reference_C              macro16_reference: gear 1e-3, inputs 2 ns before the rising edge     a73a6a9
build/sim_m16k_C                           macro16: gear 2e-3, KLU, inputs on the falling edge                  eea8ea7
build/sim_m16l_C                           macro16: gear 2e-3, KLU, inputs 0.5 ns after the falling edge        8393104
build/sim_macro16_tt, _ff, _ss             macro16 with KLU and source stepping                                 a73a6a9
build/sim_opA_tt, _opB_tt, _opC_C          operating point: KLU 1e-3, sparse 2e-3, KLU 2e-3 with gmin stepping  a73a6a9
build/sim_macro_tt, _ff                    macro, inputs on the falling edge                                    eea8ea7
build/sim_macro2_tt, _ff                   macro, as committed                                                  8393104
build/sim_pw_ref_C, _pw_g2k_C, _pw_k_tt    power at gear 1e-3; 2e-3 with KLU; 1e-3 with KLU                     eea8ea7
build/sim_pu_ref_tt, _pu_g2k_tt, _pu_k_tt  powerup at gear 1e-4; 2e-3 with KLU; 1e-4 with KLU                   eea8ea7
build/op/DECK/C/SETTING                    operating points, decks cut to 2 ps (``passram/opcheck.py``)         917d98a
build/parts/step01/C/PART                  macro parts at the first setting, step at 0.1 ns                     917d98a
build/sim_pw_op_C                          power with ``noopiter``                                              6aaa679
=========================================  ===================================================================  =======

The two part decks of the tt stop were rerun by hand from
build/sim_macro_tt with ngspice on one thread (build/diag/late and
build/diag/sparse).
