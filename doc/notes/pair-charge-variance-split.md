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
