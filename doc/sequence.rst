Access sequence and control
===========================

Every access is timed inside the macro. The rising clock edge sets the access
flop, the flop's output ACCESS starts the wordline and the replica wordline
together, and the replica bitline decides when the access ends. The clock's
high time plays no part once the edge has been taken.

Signals
-------

All gates are static CMOS in ``netlist/control.sp``. ``+`` is OR, ``&`` is
AND, ``!`` is NOT.

==========  ==========================================================  ============================================
Signal      Logic                                                       Meaning
==========  ==========================================================  ============================================
ACCESS      flop, D = CE, clocked by CLK, cleared while END is high     an access is running
LE          !CLK & !ACCESS & !RDONE & !PRE_OFF                          input latches transparent
WLEN        ACCESS                                                      gates the PA lines and the dummy row
RDONE       RBL below the detect inverter's threshold                   the replica has tracked a read
END         RDONE & (!WEL + RDONE delayed)                              clears ACCESS; on writes after the extension
SAE         RDONE & !WEL                                                sense enable, reads only
WLOFF       RDONE & !WEL, through its own gate and buffer               takes every wordline down on a read
RDEN        ACCESS & !WEL & !RDONE                                      read mux open, closes as SAE rises
WPULSE      WEL & (ACCESS + RWL)                                        write driver on until the wordline is down
WREN        WEL & (ACCESS + RWL + WPULSE)                               WSEL, off after the write driver
TIMEOUT     RWL low for about three long-channel gate delays            for power-up and a sense that cannot split
READY       !ACCESS & !RWL & !WREN & (WEL + SDONE + TIMEOUT)            the access is over
PRE_OFF     set by ACCESS, cleared by READY                             holds precharge off
PCH_N       ACCESS + PRE_OFF                                            precharge off while high
==========  ==========================================================  ============================================

WEL is the latched WE, SDONE is the AND of the four output latches' DONE, and
RWL is the replica wordline, whose far end carries the replica cells.

Read
----

The edge sets ACCESS. PCH_N rises two gates later, taken from the flop
output ahead of the WLEN buffer, so the bitlines are released before the
wordline rises. RDEN opens the selected column's read PMOS, ahead of the
wordline (doc/failures/read_split_cold.rst). The addressed
wordline and RWL rise together. Sixteen replica cells pull RBL down sixteen
times faster than a real cell pulls its bitline, and when RBL crosses the
detect inverter's threshold (a little above half the supply) RDONE rises. RDEN
falls so that the read mux closes and holds the split on SBL/SBLB, and SAE
rises. WLOFF rises at the same time as SAE and takes the wordline down through
a NOR in every row driver, without waiting for the access flop, and END clears
ACCESS. RWL has no WLOFF input, so it falls only with WLEN, after every real
wordline. The bitline still swings about 0.9 V at tt before the wordline is down
(see doc/failures/read_bitline_swing.rst). Once all four sense amplifiers have
split and RWL is low, READY clears the precharge hold and precharge returns.
RBL recovers, RDONE falls, SAE falls and resets the sense amplifiers, whose
outputs go high together, so the output latches keep Q. END falls and the
input latches open again if CLK is low.

Write
-----

The edge sets ACCESS, and WPULSE and WREN turn on the write driver and the
selected column's WSEL. RDONE rises as on a read, but SAE stays low and END
waits for the delayed RDONE, which gives the cell about twice the replica
delay with the wordline up. After ACCESS clears, the events follow in a fixed
order: the wordline and RWL fall, WPULSE falls once RWL is low, WREN and WSEL
fall after WPULSE, and READY returns precharge only after WREN is low. Q keeps
the last read data.

Power-up
--------

After a supply ramp the macro starts idle, even with the access flop set. If
ACCESS powers up set, the replica trips and END clears it. If RBL powers up
low, RDONE and END are high and hold ACCESS clear. The sense amplifiers
cannot split with their inputs near 0 V, so READY is given by TIMEOUT once
RWL has been low long enough, and precharge restores every bitline and RBL.
The powerup bench ramps both supplies from 0 V in 2 ns with every node
discharged, pushes the access flop to power up set (a 30 uA source into
ACCESS during the ramp, zero afterwards), and then runs the access sequence.
It prints the peak of ACCESS during the ramp, to show that the flop was set,
and ACCESS 2.5 ns after the ramp (row powerup_flop_clear). The access and
weak-cell benches start idle, and so do the macro's parts.
After the powerup bench's 2 ns ramp, recovery takes about 3 ns at ss, so the
first access may start 5 ns after the supplies are valid. From the DC
operating point at full supply, where the access loop rests half on, recovery
is slower, and a first write 5 ns later fails at fs, 1.08 V and -40 C. This
start was seen in scratch runs, which the project does not keep and no bench
repeats. Q is undefined until the first read.

Timing figures
--------------

The access bench prints the sequence's own figures (split at SAE, decision
to precharge, write flip to wordline off). Their values at each corner are in
the README's table of results.
