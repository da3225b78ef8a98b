Replica precharge tied VDD to VDDA
==================================

Symptom. netlist/replica.sp precharged RBL with ``XPCH RBL VDDA PCH_N VDD
precharge``, so the replica column's BLB side was the VDDA pin itself. While the
macro is idle PCH_N is low, and the 0.5 um precharge PMOS and the equalizer then
join VDD (and RBL, held at VDD) to VDDA. No bench had run with VDDA apart from
VDD, and an ideal VDDA source hides the path, so every row passed. The leakage
bench made the same connection for its replica column. With VDDA lowered for
data retention the path would carry on the order of 0.1 mA into VDDA, against
about 8 nA of array leakage.

Cause. The replica cell's QB side reads VDDA through its access device, and the
node behind it was wired to the supply instead of to a bitline of its own.

Fix. RBLB is a node of its own in netlist/replica.sp and in benches/leakage.sp,
precharged from VDD as a real column's BLB. tests/test_vdda.py walks every
netlist from the macro down and fails if any element but a bit cell or a
replica cell reaches VDDA. On a parsed copy of the replica with the precharge's
BLB put back on VDDA it names exactly the old path (``xarr.xrep.xpch.xpr`` and
``xarr.xrep.xpch.xeq``).

The access bench at tt and its cold crossing (-40 C, 1.08 V), extracted slice,
before (commit 891830b, run build/t1/access_head_tt) and after (commit d03a96b,
run build/t1/access_tt):

==========================  ===========  ===========  ===============  ===============
Figure                      tt before    tt after     cold before      cold after
==========================  ===========  ===========  ===============  ===============
access_ns                   1.0218       1.0206       1.2981           1.2979
CLK to RDONE, first read    588.6 ps     588.5 ps     748.4 ps         748.5 ps
CLK to SAE, first read      700.3 ps     699.8 ps     891.8 ps         891.9 ps
split_min_mv                215.7        215.0        198.5            197.3
split_max_mv                223.2        222.2        204.8            204.0
==========================  ===========  ===========  ===============  ===============

RDONE and SAE move by less than 1 ps in every read, so the replica's timing is
unchanged. The splits move by 1.2 mV at most. The array leakage at tt is
7.78 nA (run build/t1/access_tt).
