# Leaf benches driven from the schematic former

The first benches of tx_output, tx_shaper_p and tx_shaper_n drove PLS_P and PLS_NB from the pulse former's schematic. Once the former was drawn, its schematic lost the estimated wire loads, and the starved line2 node gets most of its capacitance from wiring, so the schematic former gave pulses of 140 to 175 ps against 330 to 430 ps from its extraction. The shapers then never reached their diode's equilibrium, and the three rows read 0.2 to 0.9 mA at the slow corners (`make test`, leaf configurations), against 1.7 mA or more with the drawn former in the macro.

We now drive PLS_P and PLS_NB from kit buffers (sky130_fd_sc_hd__buf_8) with pulses as wide as the extracted former gives at code 1 and tt (345 and 360 ps at half supply), so each leaf is judged on its own with a realistic input. The former's own configuration holds its width at every corner.

The tx_output bench then stopped at its last time point at three corners with "Timestep too small ... trouble with node vpls_nb_source#branch". A maximum step of 10 ps instead of 20 ps cleared it.
