* ustpulse energy bench: the pulse bench's two symbols, then the clock stopped, at the macro's pins and by leaf
.param vdd=1.8
.include bench_network.inc
.include logic_buffers.inc
.include divider_replica.inc
.include pulse_symbols.inc
.include ../spice/ustpulse_tx.spice
xdut vdd 0 ibias bias_en fire pol hold code0 code1 out start ustpulse_tx
.include energy_split.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vsense_vdd) i(vsense_ibias) i(vsense_couple) v(split_out) i(vsense_split_vdd) i(vsense_split_ibias) i(vsense_split_couple)
+ i(vsense_block_former) i(vsense_block_shaper_p) i(vsense_block_shaper_n) i(vsense_block_output) i(vsense_block_midrail)
+ i(vsense_replica) v(sheet) v(vlogic) i(vlogic)
tran 10p 300n 0 20p
wrdata energy.txt i(vsense_vdd) i(vsense_ibias) i(vsense_couple) v(out)
wrdata energy_split.txt i(vsense_split_vdd) i(vsense_split_ibias) i(vsense_split_couple) v(split_out)
+ i(vsense_block_former) i(vsense_block_shaper_p) i(vsense_block_shaper_n) i(vsense_block_output) i(vsense_block_midrail)
wrdata divider.txt i(vsense_replica)

* input buffers of the macro, per pulse slot, less their idle draw
let logic_power = -v(vlogic) * i(vlogic)
meas tran buffer_energy_pos integ logic_power from=20n to=70n
meas tran buffer_energy_neg integ logic_power from=70n to=120n
meas tran buffer_energy_idle integ logic_power from=250n to=300n
let buffer_energy_pos_pj = (buffer_energy_pos - buffer_energy_idle) * 1e12
let buffer_energy_neg_pj = (buffer_energy_neg - buffer_energy_idle) * 1e12
print buffer_energy_pos_pj buffer_energy_neg_pj
let sheet_value = v(sheet)[0]
echo "sheet=$&sheet_value" > divider_sheet.txt
echo "positive=20e-9 negative=70e-9 slot=50e-9 idle_from=200e-9 idle_to=300e-9" > energy_times.txt
.endc
.end
