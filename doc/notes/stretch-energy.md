# Pulse energy against the 2 pJ stretch

The pulse energies are 3.03 pJ (positive) and 2.71 pJ (negative) at tt, against the stretch rows' 2 pJ (energy run, leaves extracted). The energy by block shows where it goes. The pulse former takes 0.70 to 0.84 pJ and the gated bias 0.38 pJ, whatever the pulse, so 1.08 to 1.22 pJ is spent before any current reaches the shapers. That leaves 0.8 to 0.9 pJ for the shaper and the output stage, where they take 1.92 pJ (positive) and 1.49 pJ (negative) today.

The output stage's share is set by the peak that ss_cold must still reach. The tt peak is 1.6 to 1.7 times the ss_cold peak, and with 75 mV needed at ss_cold the tt pulse carries about 1 pC through the coupling capacitor.

We ran three attempts at tt on scratch copies, each with the energy bench and the pulse bench at ss_cold (`signoff sim`, leaves extracted from the changed layout):

| Attempt | Energy, positive / negative (pJ) | ss_cold |
|---|---|---|
| Code 0, the narrowest pulse, as built otherwise | 2.86 / 2.58 | peaks 87.2 / 92.7 mV, met |
| Both shaper resistors 0.8 times as wide (1.9 and 6.3 um), code 1 | 2.98 / 2.69 | positive peak 84.5 mV, balance 16.2% |
| Both of the above | 2.82 / 2.56 | positive peak 81.7 mV, balance 20.7% at code 2 (missed) |

A narrower resistor lowers the shaper current, but the output stage loses its peak at ss_cold faster than it saves energy at tt, and the third attempt already breaks the balance row. Reaching 2 pJ would need the former and the gated bias to shrink by more than half as well, which means a shorter bias window than the 20 ns of the symbol timing and smaller delay-line nodes. We left the design as built and keep the stretch rows listed as unmet.
