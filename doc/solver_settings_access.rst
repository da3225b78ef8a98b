Solver settings of the access-sequence benches
===============================================

The access, weak-cell and model benches time a read or a write on the whole
macro, so their figures are times, splits and margins. They use trapezoidal
integration at reltol 1e-4. The access bench and the model's macro run also
use KLU. The weak-cell bench does not, because with KLU its transient slowed
to a crawl (below). Every run here is `signoff sim` on the extracted slice in
all four bits, with every other block on its schematic. CPU is the "Total
analysis time" of each run's log, except in the operating-point section,
where it is the ngspice process's user and system time, and iterations are
ngspice's transient iterations, which do not depend on the machine's load.

Why reltol 1e-4
---------------

On commit 169ce0f, the access bench at tt gave these figures:

==============================  ==========  ==========  ====================
Setting                         access, ns  split, mV   transient iterations
==============================  ==========  ==========  ====================
trap, reltol 1e-5               1.0218      219.3       16,043
trap, reltol 1e-4               1.0247      219.9       7,976
trap, reltol 1e-4, KLU          1.0247      219.9       7,981
gear, reltol 1e-3               1.0470
trap, reltol 1e-3               1.0715
gear, reltol 2e-3               1.0563      204.2
==============================  ==========  ==========  ====================

Trap at 1e-4 is within 0.3% of 1e-5. At reltol 1e-3 the access time moves by
2.5% (gear) to 4.6% (trap), and gear at 2e-3 moves the split by 15.7 mV. Both
are more than the 1% and 3 mV that a kept setting may move a figure, so these
benches stay at 1e-4.

KLU on the access bench
-----------------------

Two runs at tt compare the access bench before and after the change:

* build/sim_base_acc_tt: the bench of commit 169ce0f (six cycles, no KLU),
  296 CPU s, 7,976 transient iterations, 2,026 timepoints, 119 s of it the
  operating point.
* build/sim_acc_tt: the bench of commit 70335f0 (the same six cycles, then
  the four short-clock cycles, with KLU), 306 CPU s, 12,747 transient
  iterations, 3,233 timepoints, 68 s of it the operating point.

Every figure that both print agrees to the digits printed, except
split_max_mv (220.307 against 220.310 mV), the write's flip and wordline
times (within 0.4 ps) and the bitline level at wordline fall (within 8 uV).
KLU makes the operating point cheaper (68 against 119 s) and leaves the
transient's iterations per cycle as they were (about 1,330 a cycle for the six
cycles of the access sequence, 1,190 for the short-clock cycles).

Access figures at every corner
------------------------------

The bench of commit 70335f0 against the CI run of commit ed50861 (the README's
table), which ran the access and shortclock benches apart without KLU:

=====================================  ==============  ==============  ==============  ==============  ==============  =============  =============
Figure                                 tt              ss              ff              sf              fs              ss -40 C       fs -40 C
                                                                                                                       1.08 V         1.08 V
=====================================  ==============  ==============  ==============  ==============  ==============  =============  =============
access_ns, before / after              1.025 / 1.0247  1.638 / 1.6378  0.677 / 0.6770  1.294 / 1.2938  1.320 / 1.3201  - / 1.6438     - / 1.3136
split_min_mv                           219.9 / 219.9   186.4 / 186.4   247.2 / 247.2   186.5 / 186.5   203.8 / 203.8   192.3 / 192.3  215.0 / 215.0
split_max_mv                           220.3 / 220.3   186.8 / 186.8   247.6 / 247.6   186.6 / 186.6   204.2 / 204.2   192.4 / 192.6  215.4 / 215.4
bitline_swing_mv                       919 / 919       756 / 756       1025 / 1025     752 / 752       864 / 864
swing_over_split                       4.18 / 4.18     4.05 / 4.05     4.14 / 4.14     4.03 / 4.03     4.24 / 4.24
precharge_after_done_ps                775 / 775       1206 / 1206     513 / 513       951 / 951       982 / 982
write_margin_ns                        0.719 / 0.719   1.189 / 1.189   0.477 / 0.477   0.755 / 0.755   1.026 / 1.026
read_errors                            0 / 0           0 / 0           0 / 0           0 / 0           0 / 0           0              0
short_read_errors (shortclock before)  0 / 0           0 / 0           0 / 0           0 / 0           0 / 0           0              0
rdone_wloff_ps (new)                   156.4           241.7           106.5           190.2           203.6           237.6          200.4
CPU s                                  306             309             298             302             300             322            287
transient iterations                   12,747          12,017          12,745          12,805          12,118          13,013         13,144
=====================================  ==============  ==============  ==============  ==============  ==============  =============  =============

The runs are build/sim_acc_tt, sim_acc_ss (with the ss crossing), sim_acc_ff,
sim_acc_sf, sim_acc_fs and sim_acc_fs_cold. Every figure is within 1% or
3 mV of the CI run. The largest gap is split_max_mv at the ss crossing,
0.2 mV. The cold crossings' access times were not in the README's table.

One run now costs 287 to 322 CPU s for ten cycles, where the access bench
took 4.2 to 5.4 CPU minutes and the shortclock bench 3.8 to 5.1 for six
cycles each in the CI run of commit ed50861.

Operating point
---------------

The bench starts idle from ``.ic`` states, and with ``itl1=500`` ngspice
first tried Newton on the whole macro directly, which failed at every
condition (at sf after a few iterations), before it stepped gmin. The deck cut to a 2 ps transient
was run under each candidate at the five corners and the two cold crossings
(``python3 -m passram.opcheck``, run folders build/op/access/CONDITION/SETTING
on commit 917d98a, extracted slice), and its initial transient solution was
compared node by node with the bench's own setting, as for the macro parts
(doc/solver_settings.rst). Each cell gives CPU s / operating-point
iterations / the largest node change in mV (0 below 0.5 uV):

========  ===============  ============  =======================  =========================
Corner    itl1=500 before  itl1=50       noopiter, gmin stepping  noopiter, source stepping
========  ===============  ============  =======================  =========================
tt        79 / 727         41 / 327 / 0  31 / 226 / 0             170 / fell back
ss        87 / 753         43 / 353 / 0  34 / 252 / 0             18 / 97 / 0.001
ff        78 / 712         43 / 312 / 0  28 / 211 / 0             229 / fell back
sf        32 / 225         30 / 225 / 0  31 / 222 / 0             182 / fell back
fs        80 / 729         41 / 329 / 0  32 / 228 / 0             23 / 137 / 0.027
ss -40 C  76 / 742         44 / 342 / 0  34 / 241 / 0             226 / fell back
fs -40 C  86 / 721         38 / 321 / 0  28 / 220 / 0             147 / fell back
========  ===============  ============  =======================  =========================

With KLU, source stepping fell back to a transient operating point at five
of the seven conditions, as it did on the macro parts
(doc/failures/macro_klu_operating_point.rst), so it is out. Gmin stepping
without the direct attempt gives the bench's own initial solution at every
condition, every ``.ic`` held, in 211 to 252 iterations against 225 to 753,
and the bench now takes it (``noopiter``).

The bench was then run with this setting at every corner (``signoff sim
signoff/passram.toml access --corner C -j 1``, run folders
build/sim_acc_op_C on commit 6aaa679, extracted slice); each of these runs
also ran the bench at -40 C and 1.08 V on the same corner's models. Each cell
gives the CI run of commit 6b64e1a as the README prints it, then the new run
(the circuit is unchanged since that commit). The README gives no cold
figure but the splits and wrong reads.

=======================  ==============  ==============  ==============  ==============  ==============  =============  =============
Figure                   tt              ss              ff              sf              fs              ss -40 C       fs -40 C
=======================  ==============  ==============  ==============  ==============  ==============  =============  =============
access_ns                1.022 / 1.0218  1.634 / 1.6343  0.675 / 0.6751  1.289 / 1.2894  1.317 / 1.3173  - / 1.6384     - / 1.3095
split_min_mv             215.7 / 215.7   182.8 / 182.8   242.6 / 242.6   182.7 / 182.7   200.2 / 200.2   188.4 / 188.4  211.1 / 211.1
split_max_mv             223.2 / 223.2   189.3 / 189.3   250.6 / 250.6   189.4 / 189.4   206.6 / 206.6   194.9 / 194.9  217.6 / 217.6
swing_over_split         4.23 / 4.225    4.09 / 4.095    4.18 / 4.182    4.08 / 4.076    4.28 / 4.283    - / 4.239      - / 4.445
bitline_swing_mv         920 / 919.9     757 / 756.8     1025 / 1024.6   753 / 752.7     865 / 864.6     - / 806.9      - / 945.5
rdone_wloff_ps           157 / 156.5     242 / 241.8     107 / 106.5     190 / 190.2     204 / 203.6     - / 237.6      - / 200.4
precharge_after_done_ps  779 / 778.5     1211 / 1210.6   515 / 515.3     954 / 954.4     988 / 987.9     - / 1220.3     - / 997.9
write_margin_ns          0.719 / 0.7192  1.186 / 1.1861  0.478 / 0.4777  0.754 / 0.7541  1.025 / 1.0247  - / 0.9307     - / 0.7973
read_errors              0 / 0           0 / 0           0 / 0           0 / 0           0 / 0           0 / 0          0 / 0
short_read_errors        0 / 0           0 / 0           0 / 0           0 / 0           0 / 0           0 / 0          0 / 0
=======================  ==============  ==============  ==============  ==============  ==============  =============  =============

Every figure agrees with the CI run to the digits the README prints. The
largest gap, 0.5 ps (0.47%) in rdone_wloff_ps at ff, lies within the README's
rounding to whole picoseconds, and every split agrees to 0.1 mV. The cold
crossings at tt, ff and sf that these runs also made are not compared, since
no earlier figure exists for them. Each ``signoff sim`` run, the corner and
its cold crossing one after the other, took 555 (ff), 573 (sf) and 603 (fs)
CPU s in all (user and system time of the command); the tt and ss runs were
not timed.

The weak-cell bench and KLU
---------------------------

The first weak-cell deck of commit 8e4e61f had KLU. At tt both of its macro
runs were still in the transient after 11 CPU minutes, where the access bench
takes 4 for the whole run. The same deck cut to 8 ns without KLU took
144 CPU s (114 s of it the operating point, then 1,350 transient iterations in
30 s), while with KLU it had not reached 8 ns after 169 CPU s. The weak-cell
deck therefore runs without KLU (commit e27028d), as it did in the CI run of
commit ed50861. The only difference from the access bench is the two shifted
slices, whose six gates each sit behind a DC source.

Weak-cell figures at every corner
---------------------------------

The weak-cell bench of commit e27028d (trap at reltol 1e-4, no KLU, both
cells in one netlist) against the weakwrite and weakread benches of the CI
run of commit ed50861:

=======================  ===============  ===============  ===============  ===============  ===============
Figure                   tt               ss               ff               sf               fs
=======================  ===============  ===============  ===============  ===============  ===============
weak_write_margin_ns     0.694 / 0.6941   1.137 / 1.1344   0.465 / 0.4652   0.690 / 0.6880   0.997 / 0.9967
weak_split_mv            178.7 / 178.75   142.8 / 142.74   210.4 / 210.34   137.3 / 137.22   165.2 / 165.32
wrong reads              0 / 0            0 / 0            0 / 0            0 / 0            0 / 0
CPU s, the two sides     237, 293         527, 606         214, 257         242, 285         229, 285
transient iterations     5,484, 8,004     5,099, 7,428     5,527, 8,084     5,453, 8,000     5,166, 7,550
=======================  ===============  ===============  ===============  ===============  ===============

The largest move is 2.6 ps (0.23%) at ss, from the write-worst cell now
sitting in bit 1.

The model's macro run
---------------------

The model's run of the whole macro now holds only the write of 1 and the read
of 1 of cycles 0 and 1 (benches/stimulus/access_first.sp), at trap, reltol
1e-4 and KLU, and its offset search runs beside the other steps. The read of
1 is the slowest of the access bench's three reads at every corner, so the
model's simulated access equals the access bench's access_ns to the digits
printed. The split it compares with is that read's own split, which lies
0.1 to 0.4 mV above the bench's smallest of three. Runs build/sim_model3_tt
to sim_model3_fs of commit ec6c795, against the CI run of commit ed50861:

=============================  ============  ============  ============  ============  ============
Figure                         tt            ss            ff            sf            fs
=============================  ============  ============  ============  ============  ============
access_error_pct               1.04 / 1.042  1.29 / 1.287  0.80 / 0.802  1.41 / 1.415  0.97 / 0.972
split_error_pct                1.33 / 1.410  1.49 / 1.613  0.92 / 1.085  1.81 / 1.810  1.26 / 1.330
access_sim_ns                  1.0247        1.6378        0.6770        1.2938        1.3201
offset_sigma_mv                7.96 / 7.956  7.86 / 7.865  8.16 / 8.159  7.66 / 7.662  8.67 / 8.672
macro run, CPU s               124           127           130           144           127
macro run, iterations          2,896         2,691         2,921         2,865         2,709
whole command, wall s          170           190           172           211           208
=============================  ============  ============  ============  ============  ============

The macro run took 4.5 to 6.5 CPU minutes with the whole access sequence.
The command starts three ngspice processes at once; it took 399 to 491 CPU s
in all (the user time of `signoff sim`).

Planted faults on short runs
----------------------------

Each planted fault reruns its row's bench at every corner of the row. Each was
run on a copy of the project with its patch applied (commits e27028d to
ec6c795), and each fails its row at every corner:

=================  =================================  ==============================  ===========================
Fault              Row and bench                      Figure with the fault           Cost
=================  =================================  ==============================  ===========================
slice_contact      lvs of signoff/column_slice.toml   BL lacks one source/drain       2 s (layout and LVS)
march_read_skip    selftest_failures, selftest        58 of 59 tests fail             12 CPU s, no corners
output_latch_swap  readpath_read_data, readpath       3 wrong reads at each corner    45.6 CPU s, five corners
sense_pair         model_offset_sigma, model          52.0 to 60.6 mV (at most 15)    411 to 501 CPU s a corner
=================  =================================  ==============================  ===========================

The read path block bench (benches/blocks/readpath.sp) reads 0, 1 and 0 from
two bit cells of a 16-cell column, through precharge, mux, sense amplifier and
output latch, and its own row readpath_read_data counts the reads that leave Q
at the wrong level. With the latch's inputs swapped, Q is the inverse at every
read, and the bench still runs through, because the Q delays that it cannot
find are listed in the bench's may_fail and printed only when found. On commit
c38b646 the fault gave 3 wrong reads at each corner, with the same splits at
SAE as without it (-219.8, 218.7 and -218.7 mV at tt), in 45.6 CPU s for the
five corners (runs sim_rpc_fault), against 10.5 CPU s for the bench with
current sinks. The sense-pair fault moves
the model's offset sigma to 56.6 (tt), 52.0 (ss), 60.6 (ff), 52.3 (sf) and
55.7 mV (fs), in runs build/sim_model_fault_tt to sim_model_fault_fs, each
taking 160 to 216 s of wall time with its three ngspice processes. Its five
corners therefore take about 3.6 minutes if they run together and about
11 minutes if they run one after the other.
