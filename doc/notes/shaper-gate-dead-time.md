# GP dead time at ss_cold

At idle the clamp holds GP at VDD, so the diode and the output PMOS are off when the pulse starts. The resistor current must first pull GP down by about one threshold before any output current flows. With 120 um of output gate on GP, this took most of the 280 ps pulse at ss_cold. GP was still falling by about 100 mV in the last 40% of the pulse, so the output never reached the diode's equilibrium current. Widening the mirror made it worse, because it added gate capacitance.

We placed a MIM capacitor across each shaper's resistor (320 fF in tx_shaper_p, 200 fF in tx_shaper_n). When the switch closes, the switch node falls by nearly the full supply and the capacitor kicks the gate down to near its operating point. GP now settles within 6 mV of its final level before the pulse ends at ss_cold.

Note that the kick is not free on the negative side. A larger capacitor makes GN overshoot at the leading edge, which raises the peak but narrows the main lobe. At ss_cold, 260 fF gave 122 ps against the 150 ps floor, so 200 fF is used.
