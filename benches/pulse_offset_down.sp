* ustpulse pulse bench with OUT started -0.15 V from mid-rail, as after unbalanced data
.param vdd=1.8
.include bench_network.inc
.include logic_buffers.inc
.include pulse_symbols.inc
.include ../spice/ustpulse_tx.spice
xdut vdd 0 ibias bias_en fire pol hold code0 code1 out ustpulse_tx
.ic v(out)={vdd/2+(-0.15)}

.control
set wr_singlescale
set wr_vecnames
save v(ant) v(out)
tran 10p 110n 0 20p
wrdata pulse.txt v(ant) v(out)
echo "positive=30.1e-9 negative=80.1e-9 span=3e-9 offset=-0.15" > pulse_times.txt
.endc
.end
