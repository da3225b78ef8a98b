* passram offset search: bisection on the applied split dv (mV) until OUT - OUTB changes sign
.control
set num_threads=1
save v(vdd) v(out) v(outb)

* vectors made before the first tran outlive each destroyed tran plot
* The bracket is several times the 2 mV limit, so that a drawn offset above it fails the row
* with a figure, and a search that cannot bracket fails the run.
let lo = -50
let hi = 50
let steps = 16
let side = 0
let side_lo = 0
let side_hi = 0
let level = 0
let failed = 0

* bracket ends, then a bisection of fixed count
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
  tran 2p 2.2n
  let n = length(v(out))
  let side = v(out)[n-1] - v(outb)[n-1]
  let level = v(vdd)[n-1]
  destroy

  if k = 0
    let side_lo = side
  end
  if k = 1
    let side_hi = side
  end
  if k > 1
    if side > 0
      let hi = dv
    else
      let lo = dv
    end
  end
  let k = k + 1
end

* both ends must have decided fully, and opposite ways
if side_lo > -level / 2
  let failed = 1
end
if side_hi < level / 2
  let failed = 1
end
let offset = (lo + hi) / 2
let offset_abs = abs(offset)

if failed > 0
  echo "offset search did not bracket: OUT - OUTB $&side_lo V at -50 mV, $&side_hi V at +50 mV"
  quit 1
end
echo "offset_mv = $&offset"
echo "offset_abs_mv = $&offset_abs"
rusage all
quit 0
.endc
