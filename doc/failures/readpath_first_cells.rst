Read path bench with cells: the first two decks
===============================================

Symptom
  The first deck with bit cells on the bitlines (uncommitted, before commit
  e2dfe88, schematic) gave a split at SAE of -356.2, 353.7 and -353.7 mV at
  tt, above the split budget's 300 mV (run build/rp_try1_tt). With SAE moved
  earlier, the same deck took 69.9 CPU s for the five corners (run
  build/rp_try3), where the bench with current sinks took 10.8.

Cause
  SAE rose at 0.95 ns, 226 ps after the wordline at tt, long enough for the
  cell to pull the 16.4 fF column far past the access bench's split. Each
  read wordline also carried 15 whole bit cells as its load, 180 transistors
  that did nothing but load the two wordlines and cost about half of the run.

Fix
  SAE, RSEL_N and WLOFF rise at 0.88 ns, 155 ps after the wordline at tt,
  which gives -219.8, 218.7 and -218.7 mV there. The other columns' load on
  each read wordline is now the gates of 30 access devices, as the dummy row
  loads RWL. The five corners took 37.4 CPU s (run build/sim_rpc on commit
  c38b646), and the split at tt moved by 5 mV with the lighter load at the
  same SAE time (runs build/rp_try3 and build/rp_cells).
