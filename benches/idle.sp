* ustpulse idle bench: clock stopped from the start, macro held idle
.param vdd=1.8
.include bench_network.inc
.include logic_buffers.inc
.include divider_replica.inc
vfire fire_source 0 0
vbias bias_source 0 0
vhold hold_source 0 {vdd}
vpol pol_source 0 0
.include ../spice/ustpulse_tx.spice
xdut vdd 0 ibias bias_en fire pol hold code0 code1 out start ustpulse_tx

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vsense_vdd) i(vsense_ibias) i(vsense_replica) v(sheet)
tran 1n 1.1u 0 10n
wrdata idle.txt i(vsense_vdd) i(vsense_ibias) v(out)
wrdata divider.txt i(vsense_replica)
let sheet_value = v(sheet)[0]
echo "sheet=$&sheet_value" > divider_sheet.txt
echo "idle_from=100e-9 idle_to=1.1e-6" > idle_times.txt
.endc
.end
