# Macro supply buses beside the positive shaper's MIM

The first placement of the macro left 2.5 um between the lower row and the former. The VDD bus in met2 ran 0.45 um above the top of tx_shaper_p, and the via stack that joins it to the met4 VDD riser put a met3 pad 0.65 um from the shaper's MIM capacitor. KLayout reported capm.2b_a (met3 bottom plate to other met3, 1.2 um) and Magic six capm.11 errors (MIM to unrelated met3, 1.34 um). The row gap is now 3.6 um and the bus sits 1.5 um above the lower row, so every met3 pad of the buses is at least 1.34 um from the capacitor. DRC of ustpulse_tx is clean in both decks.
