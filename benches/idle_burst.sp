* ustpulse idle bench: a burst of four bits, then the clock stopped as soon as busy is low
.param vdd=1.8
.include bench_network.inc
.include cosim_control.inc
.include divider_replica.inc
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/tx_burst.vvp"] delay=1p
.include ../spice/ustpulse_tx.spice
xdut vdd 0 ibias bias_en fire pol hold code0 code1 out start ustpulse_tx

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vsense_vdd) i(vsense_ibias) i(vsense_replica) v(sheet)
tran 10p 1.2u 0 50p
wrdata idle.txt i(vsense_vdd) i(vsense_ibias) v(out)
wrdata divider.txt i(vsense_replica)
let sheet_value = v(sheet)[0]
echo "sheet=$&sheet_value" > divider_sheet.txt
echo "idle_from=375e-9 idle_to=1.2e-6 prefix=burst_" > idle_times.txt
.endc
.end
