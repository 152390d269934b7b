# OUT settles far from mid-rail under alternating data

The first run of the settled offset gave 208 mV at tt on the schematic, against 75 mV. The positive pulse left 1.00 pC on the coupling capacitor and the negative one -0.80 pC, so every pair added 0.20 pC. At 1 Mpulse/s the divider must return 0.1 uA, and through its Thevenin resistance of 2.04 Mohm that takes about 0.2 V at OUT. With mismatch the pair charge ran from 0.11 to 0.36 pC over 20 samples at tt (117 to 363 mV), and at ff_hot the nominal figure was 277 mV.

The peaks were within 1% of each other at tt, so the balance row did not see this. Splitting each pulse's charge at 2 ns after its window opens showed where it came from: 0.76 against 0.69 pC in the main lobe, and 0.24 against 0.11 pC in the tail that follows while the diode recharges its gate node.

## What we tried

Each pulse's tail is the charge that the diode returns to its gate network, multiplied by the mirror ratio. With a ratio r and the output gate capacitance C, the tail goes as (r + 1) C Vov, so the gate capacitance per unit of output current sets it, and that is about three times larger on the PMOS side.

1. NMOS mirror at L 0.3 um with three times the gate area and the same MIM capacitor as GP (schematic pulse bench, all corners). The negative tail doubled, but the negative lobe narrowed to 191 ps at tt and 156 ps at ss_cold, because the longer device is closer to square law, so the pair charge stayed at +0.13 to +0.36 pC.
2. NMOS at L 0.4 and 0.5 um with matched gate area. GN no longer settled within the input pulse at 1.62 V (47 mV negative peak at ss_cold).
3. Mirror ratio as the charge lever: the PMOS mirror at ratio 3 and the NMOS mirror at ratio 6, at L 0.2 and 0.3 um. This moves charge between main lobe and tail without touching the peaks, and the pair charge came within 0.07 pC at every corner.

## Fix

Attempt 3, with the resistors, MIM capacitors and switches then set for equal peaks and the skew corners (a Nelder-Mead search over six sizes on the pulse and offset benches). The PMOS at L 0.2 um also halves the output pair's drain conductance, which the offset rows need. With the drawn tx_output the pair charge is within 0.075 pC at every corner (the pulse bench at each corner, extracted tx_output, other leaves schematic, pulse former at its widened nominal width).
