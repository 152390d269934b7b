# Former width with 5% to spare

The former's own rows hold PLS_P and PLS_NB between 180 and 450 ps at code 1. We want 5% to spare at each end (189 to 427.5 ps, rows pls_p_width_margin and pls_nb_width_margin of its configuration), so that the crossings and a real floorplan's wiring fit inside. PLS_NB at ss_cold is the figure that misses.

## Why it is hard

The width at the antenna falls faster than the width of PLS, by about 1.15 ps per ps at tt, because the shaper needs a fixed time to bring GP (GN) to its diode level before the output current grows. The former's widths spread by about 1.55 times from the fast to the slow corner (ff_hot PLS_P against ss_cold PLS_NB). A PLS_NB of 427.5 ps at ss_cold therefore leaves about 276 ps for PLS_P at ff_hot, and code 0 then comes out below the 150 ps row at the antenna.

## Attempts

Each attempt ran the former's bench at the five corners and the pulse bench of the macro at the five corners and four codes (leaves extracted).

| Attempt | PLS_NB at ss_cold (ps) | Narrowest width at the antenna (ps) | Outcome |
|---|---|---|---|
| Former at 5 uA, recentred (doc/notes/former-half-bias.md) | 419.7 | 137 (ff_hot, code 0) | width row missed |
| The same with the line2 load at l 0.5, 0.75 and 0.9 um | 429.1, 442.6, 450.1 | 142.4, 150.8, 155.2 | margin or width row missed at each step |
| Former at 10 uA with doubled NOR3 gates, legs at l 0.3 and 0.27 um, stronger PLS_NB middle stage | 461.4, 451.9, 445.5 | 161.2 (ff_hot, code 0) at 445.5 | margin missed, every other row met |

The last one is in the design. Meeting the margin needs a delay line whose width spreads less over the corners (a starve current that tracks the fixed gate delays along the line) or a shaper that passes more of a short pulse. Both change the pair charge and its spread, which the mismatch rows hold to 75 mV, so we list pls_nb_width_margin as unmet.
