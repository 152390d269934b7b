# Output peak current lost to the gate fringe of the drawn mirrors

The first extracted run of tx_output misses the peak current row at ss_cold and, for the positive pulse, at sf_low. The schematic meets it with little room, and the layout takes about 12% at ss_cold.

| Corner | Schematic + / - (mA) | Extracted + / - (mA) |
|---|---|---|
| tt | 3.11 / 3.08 | 2.93 / 2.94 |
| ss_cold | 1.75 / 1.78 | 1.53 / 1.53 |
| sf_low | 1.84 / 1.90 | 1.65 / 1.71 |

Magic gives GP about 30 fF of wiring (23 fF to VDD, 5 fF to OUT) and GN about 11 fF, where ustpulse_tx estimated 6 fF each. Removing these capacitors from the extracted netlist at ss_cold brings both peaks back to 1.74 mA, and removing only the GP or only the GN group restores only its own polarity. GP and GN are the shapers' timing nodes, so a slower gate edge directly lowers the peak.

Most of it is the fringe of the 40 PMOS and 14 NMOS poly fingers to the li and met1 of the source/drain columns beside them (25 and 17 aF per um of poly edge in the kit's extraction rules), which any fingered layout of the same width has. Taking the met2 straps off the gate bars saved only 2 fF, and wider source/drain columns (0.5 um) added 1 fF. The margin has to come from the drive of the shapers at the slow corners, so the row stays unmet until they are retuned against the extracted gate load.
