passram bit cell read and write N-curves
* Each inner node is swept in turn through its own link resistor. The link is
* 1 mohm while its node is swept and 1e15 ohm (open) while the other node is
* swept, so both halves come from the same cell and the same mismatch draw.

Xcell BL BLB WL VDDA 0 bitcell
VDDA VDDA 0 {vdd}
VWL WL 0 {vdd}
VBL BL 0 {vdd}
VBLB BLB 0 {vdd}

* sweep sources
VQB SQB 0 0
RQB SQB xcell.qb 1m
VQ SQ 0 0
RQ SQ xcell.q 1e15

.csparam sweep_stop={vdd+0.1}
.save i(vqb) i(vblb) i(vq) i(vbl)

.control
set num_threads=1
option reltol=1e-4 abstol=1e-15

* QB swept, Q holding 1
dc VQB -0.1 $&sweep_stop 1m
let iin = -i(vqb)
let iread = -i(vblb)
wrdata ncurve_qb.data iin iread

* Q swept, QB holding 1
alter RQB = 1e15
alter RQ = 1m
dc VQ -0.1 $&sweep_stop 1m
let iin = -i(vq)
let iread = -i(vbl)
wrdata ncurve_q.data iin iread
.endc
.end
