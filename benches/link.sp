* ustpulse link bench: the timing control sends the 32-bit pattern at 20 Msymbol/s through the macro
.param vdd=1.8
.include bench_network.inc
.include cosim_control.inc
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/tx_source.vvp"] delay=1p
.include ../spice/ustpulse_tx.spice
xdut vdd 0 ibias bias_en fire pol hold code0 code1 out start ustpulse_tx

.control
set wr_singlescale
set wr_vecnames
save v(ant) v(out)
tran 10p 1.69u 0 20p
wrdata link.txt v(ant) v(out)
echo "first=75e-9" > link_times.txt
.endc
.end
