# Output mirrors drawn with shared drains

Each mirror of tx_output is drawn as one row of equal fingers, with the diode's fingers spread among the output fingers and one dummy at each end. Neighbouring fingers share their source and drain diffusion, so every drain column serves exactly two fingers of one device, and each device needs an even number of fingers. The schematic had the PMOS diode at 5 fingers and the PMOS output at 15 fingers of 12 um, which cannot be drawn that way: an odd finger would share its drain with a finger of the other device or with a dummy, and a dummy with a drain on GP or OUT is no longer a shorted device that LVS drops.

The PMOS fingers were halved to 6 um, so the diode has 10 fingers (5 drain pairs) and the output 30 (15 pairs). W, L and the ratio of 3 are unchanged, and both mirrors now have the same 6 um finger. The junction areas in spice/tx_output.spice follow the drawn source/drain column of 0.36 um by 6 um, one column per finger pair.

| Mirror | Fingers (diode + output) | Drain pairs | Diode pairs, counted from the left |
|---|---|---|---|
| PMOS, L 0.2 | 10 + 30 | 20 | 2, 6, 9, 13, 17 |
| NMOS, L 0.3 | 2 + 10 | 6 | 2 |

The two arrays sit side by side, PMOS on the left and NMOS on the right, each inside its own tap ring. The gate bar and the GP or GN strap run along the top of each array, GP leaving at the left edge and GN at the right, so a shaper placed beside each side sees the same wiring. OUT, VDD and VSS are met2 straps 2.6 um wide across the arrays.
