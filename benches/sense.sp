passram sense amplifier input offset, fed through the read mux

* applied split in mV, positive with SBL above SBLB
.param dv=0
.param cline=25f
.param iscale=35f/400p
.param tpch=0.4n tcell=0.5n twin=0.4n tsae=1.1n tedge=50p

VDD vdd 0 {vdd}

* bitlines, precharged and split by the cell current
CBL bl 0 {cline}
CBLB blb 0 {cline}
XPCHB bl blb pch_n vdd precharge
IBL bl 0 pwl(0 0 {tcell} 0 {tcell+tedge} {iscale*max(-dv,0)*1m} {tcell+twin} {iscale*max(-dv,0)*1m} {tcell+twin+tedge} 0)
IBLB blb 0 pwl(0 0 {tcell} 0 {tcell+tedge} {iscale*max(dv,0)*1m} {tcell+twin} {iscale*max(dv,0)*1m} {tcell+twin+tedge} 0)

* read mux, one selected column and three idle ones on SBL
XMUX0 bl blb sbl sblb vdd vdd rsel_n 0 vdd 0 colmux
XMUX1 vdd vdd sbl sblb vdd vdd vdd 0 vdd 0 colmux
XMUX2 vdd vdd sbl sblb vdd vdd vdd 0 vdd 0 colmux
XMUX3 vdd vdd sbl sblb vdd vdd vdd 0 vdd 0 colmux
XPCHS sbl sblb pch_n vdd precharge

* sense amplifier and its load
XSA sbl sblb sae out outb vdd 0 sense_amp
XOL out outb q done vdd 0 output_latch
CQ q 0 20f
CDONE done 0 5f

* controls through 1 kohm with 50 ps edges
VPCH pch_src 0 pwl(0 0 {tpch} 0 {tpch+tedge} {vdd})
RPCH pch_src pch_n 1k
VRSEL rsel_src 0 pwl(0 0 {tsae} 0 {tsae+tedge} {vdd})
RRSEL rsel_src rsel_n 1k
VSAE sae_src 0 pwl(0 0 {tsae} 0 {tsae+tedge} {vdd})
RSAE sae_src sae 1k

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(sae) v(sbl) v(sblb) v(out) v(outb)

* vectors made before the first tran outlive each destroyed tran plot
* The bracket spans more than 4 sigma of the offset of a minimum-size input pair (about 57 mV
* sigma at tt by the error model), so that such a pair fails the offset row instead of voiding the run.
let lo = -250
let hi = 250
let steps = 14
let vhalf = @vdd[dc] / 2
let dv = 0
let side = 0
let split = 0
let side_lo = 0
let side_hi = 0
let split_lo = 0
let split_hi = 0
let tsae = 0
let tfall = 0
let failed = 0

* bracket ends, then a bisection of fixed count on the applied split
let k = 0
while k < steps + 2
  if k = 0
    let dv = lo
  else
    if k = 1
      let dv = hi
    else
      let dv = (lo + hi) / 2
    end
  end
  alterparam dv = $&dv
  reset
  tran 5p 1.6n
  let n = length(v(out))
  let side = v(out)[n-1] - v(outb)[n-1]
  meas tran t_sae when v(sae)=$&vhalf rise=1
  meas tran v_sbl find v(sbl) at=$&t_sae
  meas tran v_sblb find v(sblb) at=$&t_sae
  let split = 1000 * (v_sbl - v_sblb)
  destroy

  if k = 0
    let side_lo = side
    let split_lo = split
  end
  if k = 1
    let side_hi = side
    let split_hi = split
  end
  if k > 1
    if side > 0
      let hi = dv
      let split_hi = split
    else
      let lo = dv
      let split_lo = split
    end
  end
  let k = k + 1
end

* a search that never brackets fails the run
if side_lo >= 0
  let failed = 1
end
if side_hi <= 0
  let failed = 1
end
let offset = (split_lo + split_hi) / 2

* decision time at a 50 mV split
* It is taken on whichever output falls first, so that a sample whose offset exceeds 50 mV
* still gives a time rather than a failed measure that voids the run.
alterparam dv = 50
reset
tran 5p 1.6n
meas tran t_sae when v(sae)=$&vhalf rise=1
let lower = (v(out) + v(outb) - abs(v(out) - v(outb))) / 2
meas tran t_fall when lower=$&vhalf fall=1
let decide = 1e12 * (t_fall - t_sae)

if failed > 0
  echo "sense search did not bracket: ends $&split_lo mV and $&split_hi mV"
  quit 1
end
echo "offset_mv = $&offset"
echo "decide_ps = $&decide"
quit 0
.endc
.end
