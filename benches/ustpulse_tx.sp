* ustpulse_tx bench: peak current out of OUT for one symbol of each polarity, the whole macro
.param vdd=1.8
.include bench_network.inc
.include logic_buffers.inc
.include pulse_symbols.inc
.include ../spice/ustpulse_tx.spice
xdut vdd 0 ibias bias_en fire pol hold code0 code1 out start ustpulse_tx

.include output_current.inc
.end
