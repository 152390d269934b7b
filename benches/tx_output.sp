* tx_output bench: peak current out of OUT, the output stage driven by the shapers and the pulse former
.param vdd=1.8
.include bench_network.inc
.include logic_buffers.inc
.include pulse_symbols.inc
.include ../spice/tx_pulse_former.spice
.include ../spice/tx_shaper_p.spice
.include ../spice/tx_shaper_n.spice
.include ../spice/tx_midrail.spice
.include ../spice/tx_output.spice

* the leaves wired as in ustpulse_tx
xformer vdd 0 ibias bias_en fire pol code0 code1 pls_p pls_nb tx_pulse_former
xshaper_p vdd 0 pls_p hold gp tx_shaper_p
xshaper_n vdd 0 pls_nb hold gn tx_shaper_n
xoutput vdd 0 gp gn out tx_output
xmidrail vdd 0 start out tx_midrail

* estimated wire loads between the leaves, the gate straps are in the extracted layout
cw_pls_p pls_p 0 4f
cw_pls_nb pls_nb 0 4f
cw_out out 0 10f $ route from the drain strap to the pad

.include output_current.inc
.end
