# Pulse energy against the 2 pJ stretch

This note first records the revision before the self-timed release, then the attempts made with it.

## Before the release

The pulse energies were 3.03 pJ (positive) and 2.71 pJ (negative) at tt, against the stretch rows' 2 pJ (energy run, leaves extracted). The energy by block shows where it goes. The pulse former takes 0.70 to 0.84 pJ and the gated bias 0.38 pJ, whatever the pulse, so 1.08 to 1.22 pJ is spent before any current reaches the shapers. That leaves 0.8 to 0.9 pJ for the shaper and the output stage, where they take 1.92 pJ (positive) and 1.49 pJ (negative) today.

The output stage's share is set by the peak that ss_cold must still reach. The tt peak is 1.6 to 1.7 times the ss_cold peak, and with 75 mV needed at ss_cold the tt pulse carries about 1 pC through the coupling capacitor.

We ran three attempts at tt on scratch copies, each with the energy bench and the pulse bench at ss_cold (`signoff sim`, leaves extracted from the changed layout):

| Attempt | Energy, positive / negative (pJ) | ss_cold |
|---|---|---|
| Code 0, the narrowest pulse, as built otherwise | 2.86 / 2.58 | peaks 87.2 / 92.7 mV, met |
| Both shaper resistors 0.8 times as wide (1.9 and 6.3 um), code 1 | 2.98 / 2.69 | positive peak 84.5 mV, balance 16.2% |
| Both of the above | 2.82 / 2.56 | positive peak 81.7 mV, balance 20.7% at code 2 (missed) |

A narrower resistor lowers the shaper current, but the output stage loses its peak at ss_cold faster than it saves energy at tt, and the third attempt already breaks the balance row. Reaching 2 pJ would need the former and the gated bias to shrink by more than half as well, which means a shorter bias window than the 20 ns of the symbol timing and smaller delay-line nodes. We left that design as built and kept the stretch rows listed as unmet.

## With the release

Every bench now carries 50 fF of wiring on IBIAS, and each shaper releases its gate after the pulse. The release ends the output current with the pulse, but the charge that recharges GP (GN) now comes from the shaper's own supply instead of through the mirror diode, so it moves between blocks more than it goes away. The pulse former's NOR3 gates, first driver stages and line_bb buffer were then doubled for the pair charge's matching (doc/notes/pair-charge-variance-split.md), which costs about 0.2 pJ. The energy run of the sign-off (leaves extracted, tt) gives:

| Block | Positive pulse (pJ) | Negative pulse (pJ) |
|---|---|---|
| tx_pulse_former | 0.91 | 1.12 |
| IBIAS (gated bias and its wiring) | 0.41 | 0.41 |
| tx_shaper_p | 0.54 | 0.04 |
| tx_shaper_n | 0.03 | 0.62 |
| tx_output, less VDD dQ/2 | 1.26 | 0.76 |
| Total | 3.14 | 2.94 |

Three further attempts were run, each with the energy bench at tt and the pulse bench at the five corners and four codes (leaves extracted):

| Attempt | Energy, positive / negative (pJ) | Rows |
|---|---|---|
| Mirror ratio 6 in both mirrors, shapers resized for it (doc/notes/shaper-release.md) | 3.06 / 2.84 | balance 21.3% at ff_hot, code-0 positive peak 69.4 mV at ss_cold (missed) |
| Former at 5 uA with a wide, low-overdrive bias diode (doc/notes/former-half-bias.md) | 2.57 / 2.29 | width 137 ps at ff_hot code 0, negative peak 73.4 mV at sf_low (missed) |
| The same former with its line2 load trimmed to widen the pulse | not run for energy | code-0 negative peak 74.9 mV at sf_low with the width met, or the former's own row missed |

Below 2 pJ needs the bias current halved and a delay line whose width spreads less over the corners, so that the narrower pulse still meets the width and peak rows at the slow and fast corners.
