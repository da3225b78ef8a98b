* passram reads of the short-clock cycles that follow the access sequence, edges at 61 and 77 ns
.control
let short_level0 = -1
let short_level1 = -1
meas tran short_level0 find v(q0) at=68n
meas tran short_level1 find v(q0) at=84n
if (short_level0 gt -1) and (short_level1 gt -1) and (vdd_level gt 0)
  let short_read_errors = (short_level0 gt half) + (short_level1 lt half)
  echo "short_read_errors = $&short_read_errors"
end
.endc
