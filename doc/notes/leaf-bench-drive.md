# Leaf benches driven from the schematic former

The benches of tx_output, tx_shaper_p and tx_shaper_n drive PLS_P and PLS_NB from the pulse former. Once the former was drawn, its schematic lost the estimated wire loads, and its starved line2 node gets most of its capacitance from wiring, so the schematic former gave pulses of 140 to 175 ps against 330 to 450 ps from its extraction. The shapers then never reached their diode's equilibrium, and the three rows read 0.2 to 0.9 mA at the slow corners (`make test`, leaf configurations).

We first drove the leaves from kit buffers with a fixed pulse as wide as the extracted former gives at tt. That held the rows at tt but read 1.56 mA for the negative current at ss_cold, where the drawn former's PLS_NB is about 25% wider than at tt, so a fixed width is no stand-in for the former over the corners. Each leaf configuration now lists tx_pulse_former with its layout, so the leaf's bench is driven by the extracted former, and the former's own configuration holds its width at every corner.

Both benches also stopped at a source breakpoint with "Timestep too small ... trouble with node vpls_nb_source#branch" at a maximum step of 20 or 10 ps. A maximum step of 5 ps clears it in all three leaf benches.
