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

Runs
----

Every run below is ``signoff sim`` with ``--corner C`` for each corner C, its
output folder named after it, on the commit given. Benches of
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
=========================================  ===================================================================  =======

The two part decks of the tt stop were rerun by hand from
build/sim_macro_tt with ngspice on one thread (build/diag/late and
build/diag/sparse).
