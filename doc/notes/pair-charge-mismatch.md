# Pair charge under mismatch

With every leaf drawn, the settled offset met 75 mV at every corner, but over the 20 mismatch samples at tt three samples missed (102.8, 96.0 and 75.1 mV, `make test`, extracted leaves). Their pair charges were +0.10, -0.094 and -0.074 pC, against +0.02 pC at the nominal point, and they were the samples whose positive and negative main lobes differed most in width (218 against 228 ps, and 218 or 204 against 267 or 259 ps).

## Cause

Each NOR3 of the pulse former ends its pulse where line_b crosses the threshold of its own pull-down. line_b follows the starved line2 node and rises slowly, so the threshold mismatch of the two pull-downs moved PLS_P against PLS_NB by tens of ps. The charge of a pulse goes with its width (about 4 fC per ps of main lobe here), so the two polarities drifted apart in charge although their peaks stayed within 6%.

## Fix

Two inverters now buffer line_b, and both NOR3 gates take the sharpened edge (line_bb). Rerunning the same three samples with the buffer added to the extracted former gave pair charges of -0.003, -0.005 and -0.003 pC.

The buffer adds about 60 ps to PLS at tt and more at ss_cold, so the starve legs went from 0.42 to 0.55 um per finger and the line2 load back to 0.42/0.3. The PLS_NB driver's middle nfet (1.68 then 1.8 um) sets PLS_NB about 4% wider than PLS_P, and the negative shaper's resistor (w 5.2 um) and MIM capacitor (12 x 12 um) were set for equal peaks and equal charge again (pulse and offset benches at every corner, extracted leaves). The former's PLS_NB at ss_cold is then 447 ps against the 450 ps of its own row, the thinnest margin of the former.

## Centring the pair charge

With line_b buffered, two of the 20 samples still missed (98.3 and 80.2 mV), and the nominal pair charge at tt was +0.034 pC. Over the samples the pair charge spread from about -0.03 to +0.10 pC, so the nominal point sat well off the middle of the spread. A smaller negative-shaper MIM (12.6 um) or a wider positive resistor moved the nominal figure by less than 0.01 pC, and a narrower PLS_NB driver nfet pushed the former's PLS_NB at ss_cold past its 450 ps row.

The negative shaper's resistor width was the useful lever, at about -0.012 pC per um at tt (pulse run with 20 samples, extracted leaves, resistor only changed):

| Width (um) | Pair charge at tt (pC) | Worst sample (mV) | Samples over 75 mV | Balance at ss_cold (%) |
|---|---|---|---|---|
| 5.2 | +0.034 | 98.3 | 2 | 6.5 |
| 5.6 | +0.029 | 93.1 | 1 | 7.1 |
| 6.0 | +0.024 | 88.5 | 1 | 7.7 |
| 7.0 | +0.014 | 79.0 | 1 | 8.7 |
| 7.5 | +0.010 | 75.2 | 1 | 9.1 |
| 7.9 | +0.007 | 70.2 | 0 | 9.3 |

The resistor is now 7.9 um wide. The negative peak rises with it, so the balance moves toward the negative pulse at ss_cold and sf_low (9.3% and 8.0% at mid-rail, 16.6% at ss_cold with OUT 0.15 V above mid-rail) and toward equal peaks at tt, fs_low and ff_hot.
