* PLS_P and PLS_NB from kit buffers, as wide as the drawn former gives them at code 1 and tt
* (345 and 360 ps at VDD/2), one positive symbol at 30.5 ns and one negative at 80.5 ns
vpls_p_source pls_p_source 0 pwl(0 0 30.5n 0 30.55n {vdd} 30.845n {vdd} 30.895n 0)
xbuffer_pls_p pls_p_source 0 0 vlogic vlogic pls_p sky130_fd_sc_hd__buf_8
vpls_nb_source pls_nb_source 0 pwl(0 {vdd} 80.5n {vdd} 80.55n 0 80.86n 0 80.91n {vdd})
xbuffer_pls_nb pls_nb_source 0 0 vlogic vlogic pls_nb sky130_fd_sc_hd__buf_8
