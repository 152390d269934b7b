# tx_pulse_former, first cut

The pulse former turns the falling edge of FIRE into one narrow pulse on PLS_P (active high) or PLS_NB (active low), chosen by POL. FIRE, POL and BIAS_EN each enter through a pair of inverters whose first stage is a minimum gate. The buffered FIRE feeds a three-stage inverting delay line and both NOR3 gates. The third input of each NOR3 is the polarity select (pol_b for the positive gate, pol_i for the negative one), so only the selected gate can fire. After FIRE falls, both FIRE and the delayed inverted copy (line_b) are low for one line delay, and the selected NOR3 is high for that time. At FIRE's rising edge line_b is still high, which holds both gates low, so POL can change at symbol start without a pulse.

## Bias and delay line

Only the middle stage of the line is starved, because its input rises after FIRE falls and its falling output sets the pulse width. Its pull-down returns to VSS through three parallel starve legs. All starve devices and the bias diode are made from one unit finger (nfet 0.42/0.25 um, 5 uA at tt), and each sits on its own nfet footer of 0.84 um per finger. The footers give the diode and the legs the same source drop, and they are also the switches.

| Code (CODE1:CODE0) | Legs on | Unit fingers | Starve current (tt) |
|---|---|---|---|
| 0 | base, leg0, leg1 | 8 | 40 uA |
| 1 (nominal) | base, leg1 | 6 | 30 uA |
| 2 | base, leg0 | 5 | 25 uA |
| 3 | base | 3 | 15 uA |

The bias line is the IBIAS pin itself, with the diode (two fingers) connected across it. While BIAS_EN is high the diode footer is closed and the 10 uA reference sets the line at about 0.77 V. While BIAS_EN is low the diode footer is open, so IBIAS has no path to VSS, and a weak pfet (0.42/1 um) pulls the line to VDD. Every starve leg is then fully on and every delay-line node sits at a rail. The footer opens within the BIAS_EN edge, while the pull-up needs a few ns to lift the line, so the diode never conducts from a line held at the rail. The architecture describes a switch between the diode and the line instead. We tried that first and it did not settle at 1.62 V (see the note on the bias line switch).

CODE0 and CODE1 enter through one minimum inverter each, not a pair, because the leg footers need the inverted code and a second stage would drive nothing. This is a deviation from the architecture and should be confirmed.

Every pfet in the logic has L = 0.2 um. At L = 0.15 um the kit pfet leaks far too much for the idle budget (see the note on pfet leakage).

## Drivers

PLS_P is the positive NOR3 output through two inverters. PLS_NB is the negative NOR3 output through three inverters. The first stage is the same on both sides, so both NOR3 gates see the same load. The second stage of the PLS_NB driver has a strong pfet, because a slow rise there shortens the pulse (see the note on driver width skew).

## Results

All figures come from the scratch pulse bench. It drives the inputs through sky130_fd_sc_hd__buf_2 cells on their own supply, feeds IBIAS from a 10 uA ideal source through a kit pfet mirror (w=4 l=1), loads PLS_P with 15 fF and PLS_NB with 35 fF, and runs a positive symbol at 10 ns and a negative one at 60 ns (FIRE high for 10 ns, BIAS_EN for 20 ns). Widths are taken at half supply, edges from 10% to 90%.

| Corner | Code | PLS_P width (ps) | PLS_NB width (ps) | Difference | Energy pos / neg (pJ) | Idle (nA) |
|---|---|---|---|---|---|---|
| tt | 1 | 278 | 275 | 0.9% | 0.71 / 0.89 | 1.35 |
| ss_cold | 1 | 313 | 313 | 0.2% | 0.59 / 0.73 | 1.45 |
| sf_low | 1 | 298 | 300 | -0.5% | 0.59 / 0.74 | 1.43 |
| fs_low | 1 | 286 | 281 | 1.8% | 0.60 / 0.74 | 1.35 |
| ff_hot | 1 | 247 | 242 | 2.0% | 0.84 / 1.07 | 1.85 |
| tt | 0 | 242 | 239 | 1.4% | 0.70 / 0.89 | |
| tt | 2 | 306 | 303 | 0.8% | 0.71 / 0.89 | |
| tt | 3 | 404 | 402 | 0.6% | 0.71 / 0.89 | |

Each symbol gave exactly one pulse on the selected output and none on the other, at every corner and code, with the other output disturbed by less than 1 mV. Idle current is the VDD pin plus the IBIAS pin, averaged from 200 to 260 ns of the same transient, 120 ns after the last edge. At ff_hot it is 1.62 nA at VDD and 0.23 nA at IBIAS.

Edges at tt are 55 ps (PLS_P rise), 45 ps (PLS_P fall), 47 ps (PLS_NB fall) and 58 ps (PLS_NB rise). At ss_cold they reach 75 ps and 80 ps on the rising edges.

The bias line sits 2.6 mV above its final value 2 ns after BIAS_EN rises at tt (2.9 mV at ss_cold). With FIRE falling 2 ns after BIAS_EN instead of 10 ns, the code 1 width is 1% narrower at tt (275 ps) and 0.8% narrower at ss_cold (311 ps).

Energy per 50 ns symbol at tt, code 1, from a copy of the block with its VDD split by function:

| Part | Positive symbol (pJ) | Negative symbol (pJ) |
|---|---|---|
| Delay line, NOR3 gates and drivers | 0.22 | 0.40 |
| Delay-line bias (VDD times IBIAS charge) | 0.38 | 0.38 |
| Bias line recharge (pull-up) | 0.02 | 0.02 |
| Input buffers | 0.08 | 0.09 |
| Total | 0.71 | 0.89 |

The negative symbol costs more because the PLS_NB load is 35 fF. The line recharge is small because the line carries only about 17 fF of gates and wiring.

## Open points

The 15 fF and 35 fF loads stand in for the shaper switches until the shapers are final. Mismatch has not been run. The wire loads are estimates.
