# Pulse width mismatch in tx_pulse_former

With 20 mismatch samples at tt, the main lobe of the macro's pulse bench ranged from 172 to 336 ps (sigma 44 ps) against a nominal of 220 ps. The former's own bench (benches/tx_pulse_former.sp) showed the same spread on PLS_P, so the shapers and the output stage add little.

## Cause

We found the cause by running the former's bench with mismatch switched on in one group of devices at a time. The kit's subcircuits apply mult only to the mismatch term, so a scratch copy of the netlist with a huge mult on every other device left that group alone in the draw.

| Group with mismatch | PLS_P width sigma (ps) |
|---|---|
| All devices | 44.3 |
| Bias diode and starve legs | 40.1 |
| NOR3 gates | 11.0 |
| Bench parts (reference mirror, shapers, output stage) | 5.5 |
| Delay-line inverters | 3.5 |
| Drivers | 2.6 |
| Footers | 0.4 |
| Input buffers | 0.3 |

The mirror's unit finger (nfet 0.42/0.25) is the main cause. The kit scales the threshold mismatch of a small nfet by three geometry factors, so one such finger has a sigma of about 30 mV, twice what the area alone gives. In the extraction every finger is a separate device with its own draw, which is worse than the schematic's nf=2 and nf=3 devices. The second cause is the pull-down of each NOR3 that ends the pulse. line_b rises slowly, because it follows the starved node, and the 0.42 um nfet (about 56 mV sigma) fights the three pfets in series, so its threshold sets the end of the pulse.

## Fix

- The mirror is now built from unit fingers of 0.84/0.5, written as separate instances because each finger draws its own mismatch. The diode has five fingers, and the legs keep their three, two and three fingers, so code 1 runs at 12 uA instead of 30 uA.
- The NOR3 pull-downs on line_b are 1 um wide.

Larger units (1/1, 1.26/0.75, 1.68/1) were tried and dropped. They load the starve node and the bias line so much that the pulse collapses to about 100 ps and the bias line is still 40 to 60 mV high 2 ns after BIAS_EN.

## Results

Mismatch runs have 20 samples at tt. Widths are at half supply, code 1.

| Bench | View | Before: range, sigma (ps) | After: range, sigma (ps) |
|---|---|---|---|
| former, PLS_P | schematic | 233 to 399, 44.3 | 233 to 283, 14.7 |
| former, PLS_NB | schematic | 222 to 382, 43.9 | 234 to 278, 12.8 |
| former, PLS_P | extracted | | 249 to 322, 15.9 (nominal 286) |
| former, PLS_NB | extracted | | 262 to 327, 17.6 (nominal 303) |
| macro pulse, positive main lobe | schematic former | 172 to 336, 43.9 (nominal 220) | 173 to 227, 14.6 (nominal 199), 19 samples |
| macro pulse, negative main lobe | schematic former | 167 to 322, 43.3 (nominal 218) | 174 to 222, 12.4 (nominal 194), 19 samples |

The "before" former figures include the old estimated wire loads, and the "after" schematic figures have none, so the schematic nominal fell from 282 to 263 ps. The extracted nominal is 286 ps. One macro sample (sample 13) hung in ngspice and was stopped. Run alone, the same deck finished in 4 s.

Energy per symbol of the former plus IBIAS, from the macro's energy bench at tt with the schematic, went from 0.69 to 0.75 pJ (positive) and from 0.82 to 0.87 pJ (negative). Idle current at ff_hot is unchanged at 324 nA. With FIRE 2 ns after BIAS_EN, the extracted code 1 width is 1.7% narrower at tt, 1.8% at ss_cold and 1.7% at ff_hot.

## Open points

- The sigma is about 5.6% of nominal on the extracted former and 7.3% on the macro, against an aim of 5%.
- The width code has lost most of its range. On the extracted former, codes 0 to 3 give 277, 286, 293 and 305 ps at tt (before: 242, 278, 306 and 404 ps on the schematic), and only 197 to 206 ps at ff_hot. The order is still monotonic. The larger starve legs put more capacitance on the starve node, which sits at VSS between pulses. When FIRE falls, line2 shares its charge with that node and drops most of the way at once, so little of the delay is set by the starve current. This also explains part of the mismatch gain.
- Code 1 spreads more over the corners than before (extracted PLS_P: 199 ps at ff_hot to 393 ps at ss_cold, PLS_NB up to 425 ps).
- A likely fix for both is to move the line switch below the legs (legs from line2 to the footers, one nfet on line1 from the footers to VSS, and an always-on replica under the diode footer), so line2 never shares charge with a discharged node. In a schematic trial this gave 1.25, 1.40, 1.53 and 2.08 ns for codes 0 to 3 at tt. The delay is then fully current-controlled, and the mirror ratio has to be raised about five times to bring code 1 back near 300 ps.

The loss of range and the corner spread were addressed by a new delay line, described in "Pulse width set by the starve current in tx_pulse_former".
