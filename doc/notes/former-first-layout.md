# tx_pulse_former, first layout

layout/leaves.py draws the former with gdstk into build/gds/tx_pulse_former.gds (`make layout`). The cell has one nfet row above the VSS rail and one pfet row below the VDD rail, with a met2 routing channel between them. Each rail sits on a tap strip, so no device is more than about 4 um from a tap. Every source, drain and gate becomes a met1 column that ends on its rail or on the met2 track of its net. Gates are tied by a poly bar on the channel side of the row, with the gate contact to the right of the last source or drain. The script refuses two met1 columns of different nets that would touch, and two nets on one track whose spans would touch.

The cell is 71.1 x 13.3 um (946 um2 as signoff reports it). LVS matches, and the kit's KLayout deck and Magic's full rules find no error. Ports are labelled on their met2 tracks, and VDD and VSS on the met1 rails.

## Channel capacitance

The first placement gave every net its own track (33 tracks, a channel of 14 um) and kept the starve legs between line2 and line3. The extracted PLS_P was 472 ps against 263 ps on the schematic, because line2, line_b and the NOR3 outputs carried 6 to 12 fF of met1 columns and long tracks. We moved line1, line2 and line3 next to the starve legs and shared the tracks between nets whose spans do not overlap (nine tracks). line2 went from 9.8 to 3.5 fF and the extracted PLS_P from 472 to 286 ps.

| Net | Extracted capacitance (fF) |
|---|---|
| fire_i | 17.9 |
| IBIAS | 12.4 |
| starve | 6.9 |
| nor_p | 6.5 |
| line_b | 6.3 |
| line2 | 3.5 |

## Results

From `signoff run signoff/tx_pulse_former.toml` on the extracted netlist (code 1, widths at half supply):

| Corner | PLS_P (ps) | PLS_NB (ps) |
|---|---|---|
| tt | 286 | 303 |
| ss_cold | 393 | 425 |
| sf_low | 384 | 414 |
| fs_low | 284 | 303 |
| ff_hot | 199 | 208 |

PLS_NB comes out about 6% wider than PLS_P after extraction, against 0% on the schematic, because the third inverter of its driver carries the extra wiring. The estimated wire loads are gone from spice/tx_pulse_former.spice.
