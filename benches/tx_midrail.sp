* tx_midrail start bench: START rises with OUT at 0 V, the coupling capacitor and antenna as load
.param vdd=1.8
.include bench_network.inc

* START through a kit buffer on the logic supply, high from 1 us to the end
vstart start_source 0 pwl(0 0 1u 0 1.0001u {vdd})
xbuffer_start start_source 0 0 vlogic vlogic start sky130_fd_sc_hd__buf_2

.include ../spice/tx_midrail.spice
xdut vdd 0 start out tx_midrail

* coupling capacitor empty at the start
.ic v(out)=0 v(couple_top)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(out) v(ant) v(start)
tran 10n 101u 0 50n

* A measure that fails keeps its old value, so each is given one out of range first.
let half_supply = v(vdd)[0] / 2
let start_rise = -1
let out_initial = -1
meas tran start_rise when v(start)=$&half_supply rise=1
meas tran out_initial find v(out) at=0.9u

* The start is timed only when OUT really begins near 0 V; without start_times.txt the measurement fails.
wrdata start.txt v(vdd) v(out) v(ant)
if (start_rise gt 0) and (abs(out_initial) lt 0.05 * half_supply)
  echo "start=$&start_rise" > start_times.txt
else
  echo "error: START rises at $&start_rise s, OUT begins at $&out_initial V"
end
.endc
.end
