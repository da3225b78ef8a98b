Read split below 100 mV at the cold crossings
=============================================

Symptom
  At the crossing ss, -40 C, 1.08 V the split at SBL/SBLB when SAE rises was
  77.4 mV on the first read of the access bench and 111.5 and 113.9 mV on the
  other two (run access_ss_cold_low in doc/crossings.rst, extracted slice).
  At fs, -40 C, 1.08 V the three reads gave 55.6 to 82.2 mV (run
  access_fs_cold_low), and the weak cell's split was 70.6 mV (run
  weakread_fs_cold_low). Rows read_split_nominal_min and weak_cell_split ask
  for 100 mV. Every read still returned the right data.

Cause
  The read mux opened late. The replica itself was not at fault. We ran a
  probe deck (kept under build/ only), the access bench cut after its first
  read with the replica bitline, RDONE, RSEL_N0, the bitlines and SBL/SBLB
  saved, on the netlists of commit 8c2d6c9 (runs probe0_tt, probe0_ss and
  probe0_fs, ``signoff sim`` with ``--at temp=-40 --at vdd=1.08`` for the
  last two, extracted slice).
  RDEN rose through three 1.5 um PMOS in series onto 14 um of decoder gates,
  so the select line RSEL_N0 fell together with the wordline instead of
  ahead of it. RDONE then pulled it up again before it had reached ground.
  With the read PMOS's threshold highest in the cold, the mux conducted only
  for a short part of the read, and SBL/SBLB followed the bitlines far
  behind them.

  .. list-table::
     :header-rows: 1

     * - Run
       - RSEL_N0 at half supply after the wordline
       - Lowest RSEL_N0 before the mux closes
       - Wordline to RDONE
       - Bitline split at SAE
       - SBL/SBLB split at SAE
     * - probe0_tt (tt)
       - 87 ps
       - 0.21 V
       - 96 ps
       - 631 mV
       - 180.8 mV
     * - probe0_ss (ss, -40 C, 1.08 V)
       - 160 ps
       - 0.29 V
       - 154 ps
       - 624 mV
       - 77.4 mV
     * - probe0_fs (fs, -40 C, 1.08 V)
       - 131 ps
       - 0.38 V
       - 118 ps
       - 763 mV
       - 55.6 mV

  The bitline split at SAE is about the same everywhere, so the replica
  tracks the cells well. At tt SBL/SBLB reached a 100 mV split 92 ps after
  the bitlines did, and in the cold they never reached it. The split held at
  SAE was therefore set by the PMOS gate drive, which is weakest with slow
  PMOS in the cold.

Attempts
  Each attempt was run with the access bench (``signoff sim
  signoff/passram.toml access``) on the extracted slice. The changes are in
  ``netlist/control.sp`` and ``netlist/replica.sp``. Splits are the smallest
  and largest of the three reads.

  .. list-table::
     :header-rows: 1

     * - Attempt
       - Change
       - Runs
       - Split (mV)
       - Result
     * - 1
       - RDEN's three PMOS 4 um instead of 1.5 um, with the ACC_N device at
         the output end, so that the inner nodes are high before a read
       - a1_ss_cold, a1_fs_cold, a1_tt, a1_ff
       - ss -40 C 292.5 to 294.2, fs -40 C 313.7 to 315.0, tt 340.1 to
         343.0, ff 382.6 to 386.6
       - cold fixed, split above 300 mV at tt, ff and fs -40 C
     * - 2
       - attempt 1, all sixteen replica cells on RWL instead of eleven, and
         RDEN's pull-down from RDONE 3 um instead of 1 um
       - a2_tt, a2_ff, probe2_tt
       - tt 261.3 to 262.0, ff 292.2 to 293.6
       - 6 mV of margin at ff, not run further
     * - 3
       - attempt 2, the detect inverter 2 um and 10 um instead of 1 um and
         4 um, and RDEN's pull-down from RDONE 6 um
       - a3_ss_cold, a3_fs_cold and the five corners below
       - ss -40 C 192.3 to 192.4, fs -40 C 215.0 to 215.4, 186.4 to 247.6
         at the five corners
       - kept

  After attempt 2, RSEL_N0 crossed half supply 54 ps before the wordline at
  tt and SBL/SBLB trailed the bitlines by 33 ps (run probe2_tt). The split
  then depended on the wordline-to-mux-off time alone, so attempts 2 and 3
  shortened it by firing RDONE sooner and closing the mux faster.

Fix
  Attempt 3 is kept. RDEN now rises through three 4 um PMOS with ACC_N's
  device at the output end, and falls through a 6 um NMOS from RDONE. All
  sixteen replica cells are on RWL, and the detect inverter is 2 um and
  10 um. The read mux is open before the wordline rises at every corner, so
  the split no longer depends on how far the select line has fallen, and the
  earlier RDONE and the faster mux close bring the tt and ff splits back
  below 300 mV.

  Every figure below is from the access or weakread bench on the extracted
  slice (``signoff sim signoff/passram.toml access --corner X``, and
  ``--at temp=-40 --at vdd=1.08`` for the crossings). The figures before the
  change are those of the README at the five corners and of doc/crossings.rst
  at the crossings.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Run
       - Split (mV)
       - Split before (mV)
       - read_access (ns)
       - Before (ns)
       - write_before_wordline_off (ns)
       - sense_before_precharge (ps)
     * - tt
       - a3_tt
       - 219.9 to 220.3
       - 180.8 to 189.5
       - 1.025
       - 1.017
       - 0.719
       - 775
     * - ss
       - a3_ss
       - 186.4 to 186.8
       - 176.4 to 178.7
       - 1.638
       - 1.625
       - 1.189
       - 1206
     * - ff
       - a3_ff
       - 247.2 to 247.6
       - 251.2 to 254.0
       - 0.677
       - 0.671
       - 0.477
       - 513
     * - sf
       - a3_sf
       - 186.5 to 186.6
       - 200.5 to 210.1
       - 1.294
       - 1.278
       - 0.755
       - 951
     * - fs
       - a3_fs
       - 203.8 to 204.2
       - 145.8 to 151.5
       - 1.320
       - 1.317
       - 1.026
       - 982
     * - ss, -40 C, 1.08 V
       - a3_ss_cold
       - 192.3 to 192.4
       - 77.4 to 113.9
       - 1.644
       - 1.651
       - 0.932
       - 1218
     * - fs, -40 C, 1.08 V
       - a3_fs_cold
       - 215.0 to 215.4
       - 55.6 to 82.2
       - 1.314
       - 1.339
       - 0.798
       - 992

  Every read returned the right data. The weak cell's split is 165.2 mV at
  fs (run a3_weakread_fs, 134.3 mV before in run weakread_fs_x) and
  142.8 mV at ss (run a3_weakread_ss), and both weak-cell reads were right
  at each.

  The read access moved by at most 1.3% at the five corners (0.8% at tt).
  The bitline swing over the split (row read_bitline_swing) is now 4.0 to
  4.2 at the five corners (3.8 to 6.2 before) and 4.2 and 4.4 at the cold
  crossings (11.6 and 18.2 before). It stays pending, because the wordline
  still falls late. The weak cell's split at the fs crossing is
  169.6 mV (170.1 mV for the read of 0; 70.6 mV before), and both
  weak-cell reads were right (run weakread_fs_cold of commit 7b40692, whose
  circuits are those of commit 4178598, extracted slice, 485 s CPU).
