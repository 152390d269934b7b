* tx_pulse_former bench: one positive and one negative symbol into the two shapers
.param vdd=1.8
.include logic_buffers.inc
.include pulse_symbols.inc
.include ../spice/tx_shaper_p.spice
.include ../spice/tx_shaper_n.spice
.include ../spice/tx_output.spice

* supplies
vsupply vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* chip reference through a kit pfet mirror into IBIAS, over 50 fF of wiring
.param reference_current=10u
vreference reference_supply 0 {vdd}
ireference reference_gate 0 {reference_current}
xreference reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror ibias reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_ibias ibias 0 50f

* former and its next stage, wired and loaded as in the macro
xdut vdd 0 ibias bias_en fire pol code0 code1 pls_p pls_nb tx_pulse_former
xshaper_p vdd 0 pls_p hold gp tx_shaper_p
xshaper_n vdd 0 pls_nb hold gn tx_shaper_n
xoutput vdd 0 gp gn out tx_output
cw_pls_p pls_p 0 4f
cw_pls_nb pls_nb 0 4f
cw_gp gp 0 6f
cw_gn gn 0 6f

* OUT held at mid-rail, where the antenna's coupling capacitor keeps it during a pulse
vout out 0 {vdd/2}

* widths at half supply, FIRE falls at 30.1 ns (positive) and 80.1 ns (negative)
.meas tran pls_p_rise when v(pls_p)='vdd/2' rise=1 td=30n
.meas tran pls_p_fall when v(pls_p)='vdd/2' fall=1 td=30n
.meas tran pls_p_width_ps param='(pls_p_fall-pls_p_rise)*1e12'
.meas tran pls_nb_fall when v(pls_nb)='vdd/2' fall=1 td=80n
.meas tran pls_nb_rise when v(pls_nb)='vdd/2' rise=1 td=80n
.meas tran pls_nb_width_ps param='(pls_nb_rise-pls_nb_fall)*1e12'

.save v(pls_p) v(pls_nb)
.tran 10p 84n 0 20p

.control
set num_threads=1
.endc
.end
