Read bitline swing stays above twice the split
==============================================

Symptom
  Every read discharged one bitline of all sixteen columns to 0 V. In the
  access bench at tt (netlists of commit c5e7b03, idle start, schematic), the
  wordline of row 15 rose at 13.495 ns, RDONE at 13.620 ns and SAE at
  13.759 ns, but the wordline fell only at 14.184 ns, 564 ps after RDONE,
  when BLB had reached 0 V: a swing of 1200 mV for a split of 196 to 202 mV
  at SBL/SBLB. Precharge then restores the full supply on sixteen bitlines.

Cause
  The read's wordline fell only through the access flop: END clears ACCESS,
  WLEN falls through its buffer, then PA through the predecoder and the
  wordline through its row driver, seven gates sized for the rising edge.
  The bitline itself moves about 2.4 mV/ps at tt, and it leads SBL/SBLB by
  the read PMOS's RC, so even a wordline that fell at SAE would leave the
  bitline at about twice the split.

Attempts
  Each attempt was run with the access bench at tt (``signoff sim
  signoff/passram.toml access --corner tt``); the row is the ratio of the
  bitline swing when the wordline falls to the SBL/SBLB split at SAE.

  .. list-table::
     :header-rows: 1

     * - Attempt
       - Change
       - Run, netlist
       - RDONE to wordline fall
       - Swing, split, ratio
     * - 1
       - WLEN taken from a NAND of ACCESS and SAE_N, so that a read's sense
         enable drops it ahead of END; PN, PA and the row driver's falling
         edge upsized
       - access_tt_d1, schematic
       - 366 ps
       - 1125 mV, 337 mV, 3.34
     * - 2
       - a WLOFF line from SAE_N into a NOR in each row driver (series PMOS
         and a pull-down NMOS), the dummy row's driver with WLOFF held low
       - access_tt_d1b, schematic
       - 303 ps
       - 1025 mV, 297 mV, 3.46
     * - 3
       - WLOFF from its own NAND of RDONE and WEL_N, off the SAE path, and
         a larger WLOFF buffer
       - access_tt_ext, extracted slice
       - 274 ps
       - 1058 mV, 345 mV, 3.06

  The third design is kept: the wordline now falls about 290 ps sooner after
  RDONE, and writes keep their extension because WLOFF rises only on reads.
  The row ``read_bitline_swing`` (at most 2.5) stays in ``signoff/pending``
  with the figure of the CI run that the README names.

What would reach it
  The wordline must fall within a gate delay of the moment the mux closes.
  That needs a wordline pulse timed ahead of RDONE (a second, faster replica
  tap that ends the wordline) or a read PMOS wide enough that SBL/SBLB follow
  the bitline closely. Both change the replica's tracking and the split at
  every corner, and neither has been tried.
