Split above 300 mV and weak-cell split below 100 mV after the slice was drawn
=============================================================================

Symptom
  With the extracted slice and the WLOFF wordline path, the access bench gave
  a split of 345 to 346 mV at SBL/SBLB at tt (run access_tt_ext, ``signoff sim
  signoff/passram.toml access --corner tt``), above the 300 mV of row
  read_split_nominal_max, where the schematic of commit c5e7b03 gave 196 to
  202 mV. After the replica was retuned for that, the weakread bench, whose
  macro was still all schematic, gave 86.2 mV at fs (run weakread_fs_f),
  below the 100 mV of row weak_cell_split.

Cause
  The split is held on SBL/SBLB from the moment the read mux closes, about
  120 ps after RDONE at tt; waveforms at tt show it growing by about 2 mV/ps
  just before. The WLOFF gate added load to RDONE, and in the extracted slice
  SBL and SBLB follow the bitlines more closely than the schematic slice with
  its wire estimates did, so the same replica delay left a larger split. The
  weak-cell macro kept the schematic slice, which lags the extracted one, so
  a replica tuned on the extraction left the schematic weak cell short.

Fix
  The replica fires earlier: eleven of its sixteen cells are on RWL instead
  of five, and its detect inverter's PMOS is 4 um against the 1 um NMOS, so
  that it trips above mid-supply. The SAE gate's NMOS stack is 1.6 um and the
  SAE buffer 2 um and 5 um. Attempts on the way, all at tt on the extracted
  slice: six cells and the stronger SAE path gave 335 mV (ff 391 mV); eight
  cells and a 3 um detect PMOS 261 mV (ff 318 mV); a 2.5 um RDEN pull-down and
  4 um select PMOS closed the mux before the split had formed (30 mV, every
  read still right) and were dropped. With eleven cells the split is 181 to
  190 mV at tt, 251 to 254 mV at ff and 146 to 152 mV at fs (runs
  access_tt_d1g, access_ff_d1g, access_fs_d1g).

  The weak-cell benches now run the extracted slice too: ``passram/weakcell.py``
  copies its extracted subcircuit as slice_weak with the six gates of row 15
  behind DC sources of the shifts, so the weak cell sees the column that the
  access bench sees. The weak split at fs is then 134.3 mV (run weakread_fs_x).
