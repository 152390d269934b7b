* ustpulse pulse bench with OUT started 0.15 V below mid-rail, as after unbalanced data
.param vdd=1.8
.include bench_network.inc
.include logic_buffers.inc
.include pulse_symbols.inc
.include divider_replica.inc
.include ../spice/ustpulse_tx.spice
xdut vdd 0 ibias bias_en fire pol hold code0 code1 out start ustpulse_tx
.ic v(out)={vdd/2+(-0.15)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant) v(out) i(vsense_replica) v(replica_vdd) v(replica_out) v(sheet)
tran 10p 110n 0 20p
wrdata pulse.txt v(ant) v(out)
.include settled_offset.inc
echo "positive=30.1e-9 negative=80.1e-9 span=3e-9 positive_end=70e-9 negative_end=110e-9 pos_hold=40.1e-9 neg_hold=90.1e-9 offset=-0.15 coupling=$&coupling" > pulse_times.txt
.endc
.end
