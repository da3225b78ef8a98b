* passram access measurements, shared by the access, powerup and shortlow benches
.control
set num_threads=1
save v(clk) v(q0) v(vdd) v(xmac.sae) v(xmac.pch_n) v(xmac.done0) v(xmac.wl15) v(xmac.xctl.acc)
+ v(xmac.xarr.xbit0.sbl) v(xmac.xarr.xbit0.sblb) v($cell_q)
+ v(xmac.xarr.xbit0.bl0) v(xmac.xarr.xbit0.blb0) v(xmac.rdone) v(xmac.wloff)
run

* Every measure starts at -1. A measure that finds nothing keeps that value, and a figure
* that rests on it is then not printed at all, so the run cannot pass on it.
let vdd_level = -1
let clk1 = -1
let clk3 = -1
let clk5 = -1
let q1 = -1
let q3 = -1
let q5 = -1
let level1 = -1
let level3 = -1
let level5 = -1
let sae1 = -1
let sae3 = -1
let sae5 = -1
let done1 = -1
let done3 = -1
let pch1 = -1
let pch3 = -1
let flip2 = -1
let wl2 = -1
let flip4 = -1
let wl4 = -1
let wloff1 = -1
let wloff3 = -1
let wloff5 = -1
let rdone1 = -1
let rdone3 = -1
let rdone5 = -1
let wlo1 = -1
let wlo3 = -1
let wlo5 = -1

meas tran vdd_level find v(vdd) at=4.9n
let half = vdd_level / 2
let high = 0.9 * vdd_level
let low = 0.1 * vdd_level

* reads in cycles 1, 3 and 5, edges at 13, 29 and 45 ns
meas tran clk1 when v(clk)=$&half rise=2
meas tran clk3 when v(clk)=$&half rise=4
meas tran clk5 when v(clk)=$&half rise=6
meas tran q1 when v(q0)=$&high rise=last from=13n to=21n
meas tran q3 when v(q0)=$&low fall=last from=29n to=37n
meas tran q5 when v(q0)=$&high rise=last from=45n to=53n
let found = (clk1 gt 0) and (clk3 gt 0) and (clk5 gt 0) and (q1 gt 0) and (q3 gt 0) and (q5 gt 0)
if found
  let read1_a = q1 - clk1
  let read0 = q3 - clk3
  let read1_b = q5 - clk5
  let access_read1 = read1_a
  if read1_b gt access_read1
    let access_read1 = read1_b
  end
  let access_worst = access_read1
  if read0 gt access_worst
    let access_worst = read0
  end
  let access_ns = access_worst * 1e9
  let access_read0_ns = read0 * 1e9
  let access_read1_ns = access_read1 * 1e9
  echo "access_ns = $&access_ns"
  echo "access_read0_ns = $&access_read0_ns"
  echo "access_read1_ns = $&access_read1_ns"
end

* read data, sampled 7 ns after each read edge
meas tran level1 find v(q0) at=20n
meas tran level3 find v(q0) at=36n
meas tran level5 find v(q0) at=52n
if (level1 gt -1) and (level3 gt -1) and (level5 gt -1) and (vdd_level gt 0)
  let read_errors = (level1 lt half) + (level3 gt half) + (level5 lt half)
  echo "read_errors = $&read_errors"
end

* split at SBL/SBLB when SAE rises
meas tran sae1 when v(xmac.sae)=$&half rise=1 from=13n to=21n
meas tran sae3 when v(xmac.sae)=$&half rise=1 from=29n to=37n
meas tran sae5 when v(xmac.sae)=$&half rise=1 from=45n to=53n
if (sae1 gt 0) and (sae3 gt 0) and (sae5 gt 0)
  meas tran sbl1 find v(xmac.xarr.xbit0.sbl) at=$&sae1
  meas tran sblb1 find v(xmac.xarr.xbit0.sblb) at=$&sae1
  meas tran sbl3 find v(xmac.xarr.xbit0.sbl) at=$&sae3
  meas tran sblb3 find v(xmac.xarr.xbit0.sblb) at=$&sae3
  meas tran sbl5 find v(xmac.xarr.xbit0.sbl) at=$&sae5
  meas tran sblb5 find v(xmac.xarr.xbit0.sblb) at=$&sae5
  let split1 = (sbl1 - sblb1) * 1000
  let split3 = (sblb3 - sbl3) * 1000
  let split5 = (sbl5 - sblb5) * 1000
  let split_min = split1
  if split3 lt split_min
    let split_min = split3
  end
  if split5 lt split_min
    let split_min = split5
  end
  let split_max = split1
  if split3 gt split_max
    let split_max = split3
  end
  if split5 gt split_max
    let split_max = split5
  end
  echo "split_min_mv = $&split_min"
  echo "split_max_mv = $&split_max"
end

* bitline swing when the wordline falls, against the split that the read needed
meas tran wloff1 when v(xmac.wl15)=$&half fall=1 from=13n to=21n
meas tran wloff3 when v(xmac.wl15)=$&half fall=1 from=29n to=37n
meas tran wloff5 when v(xmac.wl15)=$&half fall=1 from=45n to=53n
if (wloff1 gt 0) and (wloff3 gt 0) and (wloff5 gt 0) and (sae1 gt 0) and (sae3 gt 0) and (sae5 gt 0)
  meas tran blb_off1 find v(xmac.xarr.xbit0.blb0) at=$&wloff1
  meas tran bl_off3 find v(xmac.xarr.xbit0.bl0) at=$&wloff3
  meas tran blb_off5 find v(xmac.xarr.xbit0.blb0) at=$&wloff5
  let swing1 = (vdd_level - blb_off1) * 1000
  let swing3 = (vdd_level - bl_off3) * 1000
  let swing5 = (vdd_level - blb_off5) * 1000
  let bitline_swing_mv = swing1
  if swing3 gt bitline_swing_mv
    let bitline_swing_mv = swing3
  end
  if swing5 gt bitline_swing_mv
    let bitline_swing_mv = swing5
  end
  let ratio1 = swing1 / split1
  let ratio3 = swing3 / split3
  let ratio5 = swing5 / split5
  let swing_over_split = ratio1
  if ratio3 gt swing_over_split
    let swing_over_split = ratio3
  end
  if ratio5 gt swing_over_split
    let swing_over_split = ratio5
  end
  echo "bitline_swing_mv = $&bitline_swing_mv"
  echo "swing_over_split = $&swing_over_split"
end

* RDONE to WLOFF on each read, the wordline pulse's own delay
meas tran rdone1 when v(xmac.rdone)=$&half rise=1 from=13n to=21n
meas tran rdone3 when v(xmac.rdone)=$&half rise=1 from=29n to=37n
meas tran rdone5 when v(xmac.rdone)=$&half rise=1 from=45n to=53n
meas tran wlo1 when v(xmac.wloff)=$&half rise=1 from=13n to=21n
meas tran wlo3 when v(xmac.wloff)=$&half rise=1 from=29n to=37n
meas tran wlo5 when v(xmac.wloff)=$&half rise=1 from=45n to=53n
if (rdone1 gt 0) and (rdone3 gt 0) and (rdone5 gt 0) and (wlo1 gt 0) and (wlo3 gt 0) and (wlo5 gt 0)
  let pulse1 = (wlo1 - rdone1) * 1e12
  let pulse3 = (wlo3 - rdone3) * 1e12
  let pulse5 = (wlo5 - rdone5) * 1e12
  let rdone_wloff_ps = pulse1
  if pulse3 gt rdone_wloff_ps
    let rdone_wloff_ps = pulse3
  end
  if pulse5 gt rdone_wloff_ps
    let rdone_wloff_ps = pulse5
  end
  echo "rdone_wloff_ps = $&rdone_wloff_ps"
end

* sense done against the precharge edge that follows it
meas tran done1 when v(xmac.done0)=$&half rise=1 from=13n to=21n
meas tran done3 when v(xmac.done0)=$&half rise=1 from=29n to=37n
meas tran pch1 when v(xmac.pch_n)=$&half fall=1 from=13n to=21n
meas tran pch3 when v(xmac.pch_n)=$&half fall=1 from=29n to=37n
if (sae1 gt 0) and (sae3 gt 0) and (done1 gt 0) and (done3 gt 0) and (pch1 gt 0) and (pch3 gt 0)
  let decide1 = (done1 - sae1) * 1e12
  let decide3 = (done3 - sae3) * 1e12
  let precharge1 = (pch1 - done1) * 1e12
  let precharge3 = (pch3 - done3) * 1e12
  let sense_done_ps = decide1
  if decide3 gt sense_done_ps
    let sense_done_ps = decide3
  end
  let precharge_after_done_ps = precharge1
  if precharge3 lt precharge_after_done_ps
    let precharge_after_done_ps = precharge3
  end
  echo "sense_done_ps = $&sense_done_ps"
  echo "precharge_after_done_ps = $&precharge_after_done_ps"
end

* writes in cycles 2 and 4: the cell flips before the wordline falls
meas tran flip2 when v($cell_q)=$&half fall=1 from=21n to=29n
meas tran wl2 when v(xmac.wl15)=$&half fall=1 from=21n to=29n
meas tran flip4 when v($cell_q)=$&half rise=1 from=37n to=45n
meas tran wl4 when v(xmac.wl15)=$&half fall=1 from=37n to=45n
if (flip2 gt 0) and (wl2 gt 0) and (flip4 gt 0) and (wl4 gt 0)
  let margin2 = (wl2 - flip2) * 1e9
  let margin4 = (wl4 - flip4) * 1e9
  let write_margin_ns = margin2
  if margin4 lt write_margin_ns
    let write_margin_ns = margin4
  end
  echo "write_margin_ns = $&write_margin_ns"
end
rusage all
.endc
