* timing control in Icarus through d_cosim, clocked at 100 MHz, its outputs through kit buffers
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

* d_cosim forwards only changes, so rst_n starts high and falls at 1 ns to reach the controller
vreset reset_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 22n 0 22.1n {vdd})

aclock_bits [clock_source reset_source] [clock_bit reset_bit] to_bits
.model to_bits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acontrol [clock_bit reset_bit] [fire_bit pol_bit bias_bit hold_bit busy_bit start_bit] control
adrive [fire_bit pol_bit bias_bit hold_bit busy_bit start_bit] [fire_source pol_source bias_source hold_source busy_source start_source] to_levels
.model to_levels dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

xbuffer_fire fire_source 0 0 vlogic vlogic fire sky130_fd_sc_hd__buf_2
xbuffer_pol pol_source 0 0 vlogic vlogic pol sky130_fd_sc_hd__buf_2
xbuffer_bias bias_source 0 0 vlogic vlogic bias_en sky130_fd_sc_hd__buf_2
xbuffer_hold hold_source 0 0 vlogic vlogic hold sky130_fd_sc_hd__buf_2
xbuffer_busy busy_source 0 0 vlogic vlogic busy sky130_fd_sc_hd__buf_2
xbuffer_start start_source 0 0 vlogic vlogic start sky130_fd_sc_hd__buf_2
cbusy busy 0 2f
xbuffer_code0 code0_source 0 0 vlogic vlogic code0 sky130_fd_sc_hd__buf_2
xbuffer_code1 code1_source 0 0 vlogic vlogic code1 sky130_fd_sc_hd__buf_2

* nominal width code 1
vcode0 code0_source 0 {vdd}
vcode1 code1_source 0 0
