* ustpulse power-up bench: supplies ramped from zero, OUT charged to mid-rail by the start path
.param vdd=1.8
.param ramp=10u
.param clock=10n
.param start_cycles=4096
.param start_rise={ramp + clock}
.param start_fall={start_rise + start_cycles * clock}

* ramped supplies
* Every supply, the reference current among them, rises from zero together, so the run starts from the
* state of a chip with no power and needs no operating point.
vsupply vdd_source 0 pwl(0 0 {ramp} {vdd})
vsense_vdd vdd_source vdd 0
vlogic vlogic 0 pwl(0 0 {ramp} {vdd})

* chip reference through a kit pfet mirror into IBIAS, over 50 fF of wiring
* The reference sink gives up its current below 0.1 V, as a transistor sink would. An ideal source would
* pull the mirror's gate about 0.9 V below ground while the supply is still low.
.param reference_current=10u
vreference reference_supply 0 pwl(0 0 {ramp} {vdd})
breference reference_gate 0 i={reference_current} * min(1, max(0, v(reference_gate) / 0.1))
xreference reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror ibias_source reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ibias ibias_source ibias 0
cwire_ibias ibias 0 50f

* antenna network, as in bench_network.inc
vsense_couple out couple_top 0
ccouple couple_top ant 1n
rantenna ant 0 50
lshunt ant shunt 100n
rshunt shunt 0 21

* logic pins through kit buffers
* The control sits in reset through the ramp, so HOLD and the width code follow the logic supply.
vfire fire_source 0 0
vbias bias_source 0 0
vpol pol_source 0 0
ehold hold_source 0 vlogic 0 1
.param code=1
ecode0 code0_source 0 vlogic 0 {(code == 1 || code == 3) ? 1 : 0}
ecode1 code1_source 0 vlogic 0 {code >= 2 ? 1 : 0}
xbuffer_fire fire_source 0 0 vlogic vlogic fire sky130_fd_sc_hd__buf_2
xbuffer_pol pol_source 0 0 vlogic vlogic pol sky130_fd_sc_hd__buf_2
xbuffer_bias bias_source 0 0 vlogic vlogic bias_en sky130_fd_sc_hd__buf_2
xbuffer_hold hold_source 0 0 vlogic vlogic hold sky130_fd_sc_hd__buf_2
xbuffer_code0 code0_source 0 0 vlogic vlogic code0 sky130_fd_sc_hd__buf_2
xbuffer_code1 code1_source 0 0 vlogic vlogic code1 sky130_fd_sc_hd__buf_2

* start from the control
* Reset is released at the end of the ramp, and start rises at the next clock edge for 4096 cycles.
vstart start_source 0 pwl(0 0 {start_rise} 0 {start_rise + 0.1n} {vdd} {start_fall} {vdd} {start_fall + 0.1n} 0)
xbuffer_start start_source 0 0 vlogic vlogic start sky130_fd_sc_hd__buf_2

.include ../spice/ustpulse_tx.spice
xdut vdd 0 ibias bias_en fire pol hold code0 code1 out start ustpulse_tx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(out) v(ant) i(vsense_vdd)

* Nothing fires in this run, so a 10 ns step is enough, and uic starts every node at zero.
tran 10n 120u 0 10n uic
wrdata start.txt v(vdd) v(out) v(ant)
echo "start=10e-6" > start_times.txt

* charge and energy from VDD
let supply_power = v(vdd) * i(vsense_vdd)
meas tran ramp_charge integ i(vsense_vdd) from=0 to=10u
meas tran start_charge integ i(vsense_vdd) from=10u to=51u
meas tran start_energy integ supply_power from=10u to=51u
let ramp_charge_nc = ramp_charge * 1e9
let start_charge_nc = start_charge * 1e9
let start_energy_nj = start_energy * 1e9
print ramp_charge_nc start_charge_nc start_energy_nj
.endc
.end
