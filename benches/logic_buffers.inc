* kit buffers between the stimulus sources and the macro's logic pins
xbuffer_fire fire_source 0 0 vlogic vlogic fire sky130_fd_sc_hd__buf_2
xbuffer_pol pol_source 0 0 vlogic vlogic pol sky130_fd_sc_hd__buf_2
xbuffer_bias bias_source 0 0 vlogic vlogic bias_en sky130_fd_sc_hd__buf_2
xbuffer_hold hold_source 0 0 vlogic vlogic hold sky130_fd_sc_hd__buf_2
xbuffer_code0 code0_source 0 0 vlogic vlogic code0 sky130_fd_sc_hd__buf_2
xbuffer_code1 code1_source 0 0 vlogic vlogic code1 sky130_fd_sc_hd__buf_2

* width code, nominal 1
.param code=1
vcode0 code0_source 0 {(code == 1 || code == 3) ? vdd : 0}
vcode1 code1_source 0 {code >= 2 ? vdd : 0}

* start path off: OUT begins at mid-rail from the operating point
xbuffer_start start_source 0 0 vlogic vlogic start sky130_fd_sc_hd__buf_2
vstart start_source 0 0
