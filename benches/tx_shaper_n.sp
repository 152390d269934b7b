* tx_shaper_n bench: the negative shaper between the pulse former and the output stage
.param vdd=1.8
.include bench_network.inc
.include logic_buffers.inc
.include pulse_symbols.inc
.include ../spice/tx_pulse_former.spice
.include ../spice/tx_shaper_p.spice
.include ../spice/tx_output.spice
.include ../spice/tx_midrail.spice

* chain as in ustpulse_tx, with the shaper under test by name
xformer vdd 0 ibias bias_en fire pol code0 code1 pls_p pls_nb tx_pulse_former
xshaper_p vdd 0 pls_p hold gp tx_shaper_p
xdut vdd 0 pls_nb hold gn tx_shaper_n
xoutput vdd 0 gp gn out tx_output
xmidrail vdd 0 start out tx_midrail

* settled reference: a second copy with its switch held on and OUT held at mid-rail
xsettled vdd 0 0 0 gn_settled tx_shaper_n
xsettled_p vdd 0 0 vdd gp_settled tx_shaper_p
xsettled_output vdd 0 gp_settled gn_settled out_settled tx_output
vsettled_out out_settled 0 {vdd/2}

.control
set num_threads=1
save v(vdd) v(out) v(gn) v(gn_settled) v(pls_nb) i(vsense_couple)
tran 10p 95n 0 5p

* A measure that fails keeps its old value, so each is given a value out of range first
* and checked against its window.
let half_supply = v(vdd)[0] / 2
let out_start = -1
let pulse_start = -1
let pulse_end = -1
let couple_peak = 0
let couple_peak_at = -1
let gn_end = -1
let gn_settled_end = -1

* negative pulse: PLS_NB low from about 80.5 ns
meas tran out_start find v(out) at=1n
meas tran pulse_start when v(pls_nb)=$&half_supply fall=1 from=79n to=95n
meas tran pulse_end when v(pls_nb)=$&half_supply rise=1 from=79n to=95n
meas tran couple_peak min i(vsense_couple) from=79n to=95n
meas tran couple_peak_at min_at i(vsense_couple) from=79n to=95n

let valid = 1
if abs(out_start - half_supply) gt 0.05 * half_supply
  echo "error: OUT starts at $&out_start V, not near mid-rail ($&half_supply V)"
  let valid = 0
end
if (pulse_start lt 79n) or (pulse_end le pulse_start)
  echo "error: no input pulse in its window ($&pulse_start s to $&pulse_end s)"
  let valid = 0
end
if (couple_peak_at lt 79n) or (couple_peak ge 0)
  echo "error: no peak of this polarity in its window ($&couple_peak A at $&couple_peak_at s)"
  let valid = 0
end

* gate level at the end of the input pulse against the copy whose switch stays on;
* positive while the gate is still short of its settled level
if valid eq 1
  meas tran gn_end find v(gn) at=$&pulse_end
  meas tran gn_settled_end find v(gn_settled) at=$&pulse_end
  if (gn_end lt 0) or (gn_settled_end lt 0)
    echo "error: no GN level at the end of the pulse"
    let valid = 0
  end
end

if valid eq 1
  let pulse_width_ps = 1e12 * (pulse_end - pulse_start)
  let peak_current_ma = -1e3 * couple_peak
  let gn_from_settled_mv = 1e3 * (gn_settled_end - gn_end)
  echo "pls_nb_width_ps = $&pulse_width_ps"
  echo "peak_current_ma = $&peak_current_ma"
  echo "gn_from_settled_mv = $&gn_from_settled_mv"
end
.endc
.end
