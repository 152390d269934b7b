* tx_midrail leakage bench: START low, the start path's draw from VDD apart from the divider's
.param vdd=1.8
.include bench_network.inc

vstart start_source 0 0
xbuffer_start start_source 0 0 vlogic vlogic start sky130_fd_sc_hd__buf_2

.include ../spice/tx_midrail.spice
xdut vdd 0 start out tx_midrail

* divider replica
* Each half of the drawn divider is 20 segments of res_xhigh_po_0p69, l 57, in series, as
* build/extracted/tx_midrail.spice lists them. The replica halves are the same segments with exactly the
* terminal voltages of the real halves (VDD, a copy of OUT, VSS), so they carry the same currents. The
* replica must follow the drawn segments, and holds only at the corners, where no mismatch is drawn.
.subckt divider_half top bottom sub
xr1 top n1 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr2 n1 n2 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr3 n2 n3 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr4 n3 n4 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr5 n4 n5 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr6 n5 n6 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr7 n6 n7 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr8 n7 n8 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr9 n8 n9 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr10 n9 n10 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr11 n10 n11 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr12 n11 n12 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr13 n12 n13 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr14 n13 n14 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr15 n14 n15 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr16 n15 n16 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr17 n16 n17 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr18 n17 n18 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr19 n18 n19 sub sky130_fd_pr__res_xhigh_po_0p69 l=57
xr20 n19 bottom sub sky130_fd_pr__res_xhigh_po_0p69 l=57
.ends divider_half

vsense_upper vdd_source upper_top 0
eupper upper_bottom 0 out 0 1
xupper upper_top upper_bottom 0 divider_half
elower lower_top 0 out 0 1
vsense_lower lower_top lower_in 0
xlower lower_in 0 0 divider_half

* The difference sought is about 1 nA in 250 nA, so the currents must converge to far better than the
* default 1e-3 of their value.
.options reltol=1e-7 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
save v(vdd) v(out) i(vsense_vdd) i(vsense_upper) i(vsense_lower)
tran 10n 2u 0 10n

* A measure that fails keeps its old value, so each is given one out of range first.
let supply = -1
let upper = -1
let lower = -1
let out_level = -1
meas tran supply avg i(vsense_vdd) from=1u to=2u
meas tran upper avg i(vsense_upper) from=1u to=2u
meas tran lower avg i(vsense_lower) from=1u to=2u
meas tran out_level avg v(out) from=1u to=2u

* OUT far from mid-rail is a false operating point of the divider, and nothing is measured from it.
let half_supply = v(vdd)[0] / 2
let out_error_pct = 100 * abs(out_level - half_supply) / half_supply
let divider_na = 1e9 * upper
let out_leakage_na = 1e9 * (lower - upper)
echo "out_v = $&out_level"
echo "out_error_pct = $&out_error_pct"
if (out_error_pct lt 5) and (upper gt 0) and (lower gt 0)
  let start_leakage_na = 1e9 * (supply - upper)
  echo "divider_na = $&divider_na"
  echo "start_leakage_na = $&start_leakage_na"
  echo "start_out_leakage_na = $&out_leakage_na"
else
  echo "error: OUT sits at $&out_level V against $&half_supply V, so nothing is measured"
end
.endc
.end
