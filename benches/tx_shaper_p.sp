* tx_shaper_p bench: the positive shaper between the pulse former and the output stage
.param vdd=1.8
.include bench_network.inc
.include logic_buffers.inc
.include pulse_symbols.inc
.include ../spice/tx_pulse_former.spice
.include ../spice/tx_shaper_n.spice
.include ../spice/tx_output.spice
.include ../spice/tx_midrail.spice

* chain as in ustpulse_tx, with the shaper under test by name
xformer vdd 0 ibias bias_en fire pol code0 code1 pls_p pls_nb tx_pulse_former
xdut vdd 0 pls_p hold gp tx_shaper_p
xshaper_n vdd 0 pls_nb hold gn tx_shaper_n
xoutput vdd 0 gp gn out tx_output
xmidrail vdd 0 start out tx_midrail

* settled reference: a second copy with its switch held on and OUT held at mid-rail
xsettled vdd 0 vdd 0 gp_settled tx_shaper_p
xsettled_n vdd 0 vdd vdd gn_settled tx_shaper_n
xsettled_output vdd 0 gp_settled gn_settled out_settled tx_output
vsettled_out out_settled 0 {vdd/2}

.control
set num_threads=1
save v(vdd) v(out) v(gp) v(gp_settled) v(pls_p) i(vsense_couple)
tran 10p 45n 0 5p

* A measure that fails keeps its old value, so each is given a value out of range first
* and checked against its window.
let half_supply = v(vdd)[0] / 2
let out_start = -1
let pulse_start = -1
let pulse_end = -1
let couple_peak = 0
let couple_peak_at = -1
let gp_end = -1
let gp_settled_end = -1

* positive pulse: PLS_P high from about 30.5 ns
meas tran out_start find v(out) at=1n
meas tran pulse_start when v(pls_p)=$&half_supply rise=1 from=29n to=45n
meas tran pulse_end when v(pls_p)=$&half_supply fall=1 from=29n to=45n
meas tran couple_peak max i(vsense_couple) from=29n to=45n
meas tran couple_peak_at max_at i(vsense_couple) from=29n to=45n

let valid = 1
if abs(out_start - half_supply) gt 0.05 * half_supply
  echo "error: OUT starts at $&out_start V, not near mid-rail ($&half_supply V)"
  let valid = 0
end
if (pulse_start lt 29n) or (pulse_end le pulse_start)
  echo "error: no input pulse in its window ($&pulse_start s to $&pulse_end s)"
  let valid = 0
end
if (couple_peak_at lt 29n) or (couple_peak le 0)
  echo "error: no peak of this polarity in its window ($&couple_peak A at $&couple_peak_at s)"
  let valid = 0
end

* gate level at the end of the input pulse against the copy whose switch stays on;
* positive while the gate is still short of its settled level
if valid eq 1
  meas tran gp_end find v(gp) at=$&pulse_end
  meas tran gp_settled_end find v(gp_settled) at=$&pulse_end
  if (gp_end lt 0) or (gp_settled_end lt 0)
    echo "error: no GP level at the end of the pulse"
    let valid = 0
  end
end

if valid eq 1
  let pulse_width_ps = 1e12 * (pulse_end - pulse_start)
  let peak_current_ma = 1e3 * couple_peak
  let gp_from_settled_mv = 1e3 * (gp_end - gp_settled_end)
  echo "pls_p_width_ps = $&pulse_width_ps"
  echo "peak_current_ma = $&peak_current_ma"
  echo "gp_from_settled_mv = $&gp_from_settled_mv"
end
.endc
.end
