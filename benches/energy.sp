* ustpulse energy bench: the pulse bench's two symbols, then the clock stopped, each leaf on its own sense source
.param vdd=1.8
.include bench_network.inc
.include logic_buffers.inc
.include divider_replica.inc
.include pulse_symbols.inc

* the leaves wired as in ustpulse_tx, with one supply sense each
vsense_former vdd vdd_former 0
vsense_shaper_p vdd vdd_shaper_p 0
vsense_shaper_n vdd vdd_shaper_n 0
vsense_output vdd vdd_output 0
vsense_midrail vdd vdd_midrail 0
xformer vdd_former 0 ibias bias_en fire pol code0 code1 pls_p pls_nb tx_pulse_former
xshaper_p vdd_shaper_p 0 pls_p hold gp tx_shaper_p
xshaper_n vdd_shaper_n 0 pls_nb hold gn tx_shaper_n
xoutput vdd_output 0 gp gn out tx_output
xmidrail vdd_midrail 0 out tx_midrail
cw_pls_p pls_p 0 4f
cw_pls_nb pls_nb 0 4f
cw_gp gp 0 6f
cw_gn gn 0 6f
cw_out out 0 15f

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vsense_vdd) i(vsense_ibias) i(vsense_couple) i(vsense_former) i(vsense_shaper_p) i(vsense_shaper_n) i(vsense_output) i(vsense_midrail) i(vsense_replica) v(sheet)
tran 10p 300n 0 20p
wrdata energy.txt i(vsense_vdd) i(vsense_ibias) i(vsense_couple) v(out) i(vsense_former) i(vsense_shaper_p) i(vsense_shaper_n) i(vsense_output) i(vsense_midrail)
wrdata divider.txt i(vsense_replica)
let sheet_value = v(sheet)[0]
echo "sheet=$&sheet_value" > divider_sheet.txt
echo "positive=20e-9 negative=70e-9 slot=50e-9 idle_from=200e-9 idle_to=300e-9" > energy_times.txt
.endc
.end
