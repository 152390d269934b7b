# Pair charge spread by device group

Over 20 mismatch samples at tt the pair charge (the net charge that one positive and one negative pulse leave in the coupling capacitor) had a standard deviation of 33.5 fC in the landed revision with 50 fF of wiring on IBIAS (pulse bench, leaves extracted). Its three worst samples at sf_low and fs_low settled OUT 100 to 116 mV from mid-rail, against 75 mV. Before resizing anything we split that spread by device group.

## Method

`make variance` runs the pulse bench with 20 samples at tt and then `tools/variance_split.py`, which simulates every sample again once for each group with the mismatch of every device outside the group switched off. The kit divides each device's threshold, resistor-head and MIM mismatch by sqrt(w l mult) and uses `mult` for nothing else, so the script puts `mult=1e12` on every instance outside the group. Every AGAUSS is still drawn in the same order, so each group keeps exactly the draws that it had in the full sample.

## Split before resizing

| Group | Pair charge sigma (fC) | Share of variance (%) | Sigma of PLS width difference at the antenna (ps) |
|---|---|---|---|
| former, positive NOR3 and driver | 25.6 | 58 | 7.7 |
| former, negative NOR3 and driver | 23.2 | 48 | 6.2 |
| former, buffers, bias and line | 2.6 | 1 | 0.7 |
| tx_shaper_p | 6.4 | 4 | 1.1 |
| tx_shaper_n | 11.6 | 12 | 1.4 |
| tx_output, PMOS mirror | 10.5 | 10 | 0.2 |
| tx_output, NMOS mirror | 11.4 | 12 | 0.3 |
| bench and divider | 3.1 | 1 | 0.8 |
| every device together | 33.5 | 100 | 7.9 |

The shares add up to 145%, because the two NOR3 and driver paths pull the pair charge in opposite directions within one sample and partly cancel when both are on. The last column is the spread of the difference between the negative and the positive main-lobe widths.

The two NOR3 gates with their drivers carry most of the spread, through the width of each polarity's main lobe (about 3.3 fC per ps here). Each stage of those chains sets one edge of the pulse with its nfet and the other with its pfet, so every threshold mismatch along the chain moves the width. The mirrors and the shapers come next, at 10 to 12 fC each, and the tails after the pulses are part of the shaper and mirror figures.

## Resizing

The former's NOR3 gates (pfets 2 x 2 um, pull-downs 0.84, 2 and 0.84 um), the first stage of each driver and the middle stage of the PLS_NB driver went to two fingers each, twice the width, and the line_bb buffer and fire_i inverter were doubled to drive them. The heavier line_bb edge widened the pulse, so the starve legs went from L 0.5 to 0.27 um to hold the code-1 width, and the PLS_P driver's first nfet (2 x 0.96 um) trims PLS_P against PLS_NB to centre the pair charge. The release had moved the pair charge by about -0.05 pC at tt, and the negative shaper's resistor (7 um, was 7.9) and that trim brought it back.

## Split after resizing

`make variance` on this revision (20 samples at tt, leaves extracted):

| Group | Pair charge sigma (fC) | Share of variance (%) | Sigma of PLS width difference at the antenna (ps) |
|---|---|---|---|
| former, positive NOR3 and driver | 12.1 | 22 | 3.5 |
| former, negative NOR3 and driver | 10.1 | 15 | 2.5 |
| former, buffers, bias and line | 4.1 | 3 | 1.2 |
| tx_shaper_p | 6.1 | 6 | 1.2 |
| tx_shaper_n | 6.9 | 7 | 0.8 |
| tx_output, PMOS mirror | 9.5 | 14 | 0.4 |
| tx_output, NMOS mirror | 12.8 | 25 | 0.5 |
| bench and divider | 4.0 | 2 | 1.8 |
| every device together | 25.9 | 100 | 5.3 |

The two former paths fell to about half, and the spread is now shared between them and the two mirrors. Over the sign-off run's samples the pair charge's standard deviation is 26.5 fC at tt, 29.0 fC at sf_low and 25.1 fC at fs_low, and every sample settles within 75 mV (worst 73.7 mV at sf_low). The budget of 20 fC is not met, so the stretch row on mean plus three sigma stays unmet (101.8 mV at sf_low).

## Attempts on the three-sigma row

| Attempt | Pair charge sigma at tt (fC) | Mean plus three sigma, worst corner (mV) |
|---|---|---|
| Release in, pair recentred with the negative shaper's resistor alone (5.2 um) | 35.3 | not met, worst sample 104 mV at sf_low |
| NOR3 gates, first driver stages and line_bb buffer doubled | 26.6 | not met, worst sample 98 mV at sf_low before recentring |
| The same with the PLS_P start trimmed to centre the pair | 26.5 | 101.8 (sf_low) |
| The macro drawn whole, the divider at 7.2 Mohm and the negative shaper's resistor at 6.5 um (doc/notes/macro-settled-offset-mismatch.md) | 29.4 | 97.4 (tt) |

The next lever is the NMOS mirror, whose diode has four fingers of 3 x 0.3 um. A larger diode at the same ratio adds gate charge on GN, which the energy and the pair charge would have to absorb.
