* peak output current of one symbol of each polarity, the control section of the output_current benches
.control
set num_threads=1
save v(vdd) v(out) v(ant) i(vsense_couple)
tran 10p 110n 0 5p

* A measure that fails keeps its old value and one on an empty window reads 0, so each is given
* a value out of range first and its time is checked against its window.
let out_start = -1
let peak_pos_a = 0
let peak_pos_at = -1
let peak_neg_a = 0
let peak_neg_at = -1
meas tran out_start find v(out) at=1n
meas tran peak_pos_a max i(vsense_couple) from=29n to=45n
meas tran peak_pos_at max_at i(vsense_couple) from=29n to=45n
meas tran peak_neg_a min i(vsense_couple) from=79n to=95n
meas tran peak_neg_at min_at i(vsense_couple) from=79n to=95n

* OUT must start within 5% of mid-rail, each peak inside its window and of its own sign
let half_supply = v(vdd)[0] / 2
let valid = 1
if abs(out_start - half_supply) gt 0.05 * half_supply
  echo "error: OUT starts at $&out_start V, not near mid-rail ($&half_supply V)"
  let valid = 0
end
if (peak_pos_at lt 29n) or (peak_pos_at gt 45n) or (peak_pos_a le 0)
  echo "error: no positive peak in its window ($&peak_pos_a A at $&peak_pos_at s)"
  let valid = 0
end
if (peak_neg_at lt 79n) or (peak_neg_at gt 95n) or (peak_neg_a ge 0)
  echo "error: no negative peak in its window ($&peak_neg_a A at $&peak_neg_at s)"
  let valid = 0
end

* figures in mA, out of OUT for the positive symbol and into it for the negative one
if valid eq 1
  let peak_current_pos_ma = 1e3 * peak_pos_a
  let peak_current_neg_ma = -1e3 * peak_neg_a
  echo "peak_current_pos_ma = $&peak_current_pos_ma"
  echo "peak_current_neg_ma = $&peak_current_neg_ma"
end
.endc
