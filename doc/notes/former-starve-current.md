# Pulse width set by the starve current in tx_pulse_former

The width of PLS_P and PLS_NB is the time line2 takes to fall from VDD to the threshold of the line3 inverter, plus a few gate delays. line2 falls through its switch (xmn_line2, gated by line1) into the starve node, and the starve legs below that node take a fixed multiple of IBIAS. The width code switches legs in and out.

## Cause

After the mirror was resized for mismatch, the starve node carried 6.9 fF of leg drains and wiring against 3.5 fF on line2. The starve node sits at VSS between pulses, so when the switch closed, line2 shared its charge with it and fell most of the way at once. The width was then set by gate delays and capacitance ratios, not by the starve current. The code lost its range (extracted 277, 286, 293 and 305 ps at tt for codes 0 to 3), and code 1 followed the logic over the corners (199 ps at ff_hot, 393 ps at ss_cold).

## Fix

- The diode is one finger of 0.42/1 at 10 uA, so the mirror runs at about 0.45 V overdrive. Its gm/I is low, which keeps the current mismatch down for a given gate area.
- The legs are fingers of 0.42/0.5, which carry about 18 uA each from little gate area. The base leg and the CODE0 leg have one finger, the CODE1 leg two, so codes 0 to 3 run 4, 3, 2 and 1 fingers.
- An nfet of 1/1 (gate on line2, source and drain on VSS) loads line2 with about 9 fF. It stays inverted over the whole swing of line2, so its capacitance hardly changes during the fall. Charge sharing with the starve node now takes line2 down by a few hundred millivolts only, and the rest of the fall is set by the starve current.

The gate area on IBIAS is the trade. With the same finger (0.42/1) in the diode and eight leg fingers, the profile over the corners was the closest to the one the shapers were tuned for and the mismatch sigma was 4.4%, but the bias line carried so much gate that the width came out 10% narrow with FIRE 2 ns after BIAS_EN. Shorter legs cut that gate area by about four, at the cost of mismatch and some tracking between the diode and the legs at the skewed corners.

## Results

Schematic former in its own bench (benches/tx_pulse_former.sp), code 1 unless stated, widths at half supply.

| Corner | PLS_P before (ps) | PLS_P after (ps) | PLS_NB after (ps) | Width the shapers were tuned for (ps) |
|---|---|---|---|---|
| tt | 174 | 301 | 299 | 303 |
| ss_cold | | 324 | 321 | 341 |
| sf_low | | 286 | 281 | 325 |
| fs_low | | 295 | 292 | 312 |
| ff_hot | | 280 | 278 | 270 |

| Code | tt before (ps) | tt after (ps) | ss_cold after (ps) | ff_hot after (ps) |
|---|---|---|---|---|
| 0 | 165 | 258 | 270 | 244 |
| 1 | 174 | 301 | 324 | 280 |
| 2 | 180 | 394 | 436 | 359 |
| 3 | 197 | 679 | 774 | 628 |

- Mismatch, 20 samples at tt: PLS_P 263 to 355 ps, sigma 21.3 ps (7.1% of nominal). PLS_NB 260 to 348 ps, sigma 20.8 ps.
- Bias waking: with FIRE falling 2 ns after BIAS_EN instead of 10 ns, code 1 is 1.6% narrower at tt, 1.8% at ss_cold and 1.8% at ff_hot.
- Energy per symbol of the former plus IBIAS, macro energy bench at tt with the schematic former: 0.69 pJ positive (0.32 former, 0.37 IBIAS) and 0.81 pJ negative (0.44 former, 0.37 IBIAS), against 0.75 and 0.87 pJ before.
- Idle current of the macro at ff_hot: 320 nA (324 nA before).

## Tries that failed

| Try | Codes 0 to 3 at tt (ps) | Why it was dropped |
|---|---|---|
| Switch below the legs: legs from line2 to their footers, one nfet on line1 from the footers to VSS, diode 5 x 0.84/0.5, legs raised five times | 2140, 2122, 2104, 2337 | The leg drains on line2 swing the full supply and pull IBIAS down through their gate-drain capacitance, more so with more legs, and the legs' channels form again at every FIRE fall and draw their charge from IBIAS (a 150 mV dip). Both cancel the code. |
| Same, diode one finger 0.84/0.5 | 739, 731, 724, 811 | as above |
| Same, with three gate fingers on line1 to return the channel charge to IBIAS | 509, 511, 502, 578 | still no range; line1 slows |
| Switch above the legs, diode and legs of one 0.42/1 finger, legs 3/2/3 | 308, 337, 358, 438 | width 10% narrow with FIRE 2 ns after BIAS_EN (mismatch sigma 4.4%, corners 336/309/312/277 ps) |
| Switch above the legs, one 0.84/0.5 finger throughout | 276, 303, 328, 434 | mismatch sigma 7.0%, corners almost flat |
| Diode 0.84/2, legs 0.42/0.5 | 275, 324, 425, 719 | width 2.7% narrow at 2 ns, sf_low 276 ps |
| Diode 0.6/1.4, legs 0.42/0.5 | 252, 296, 383, 649 | mismatch sigma 6.0%, width 2.5% narrow at 2 ns, ss_cold 312 ps and sf_low 273 ps |

## Open points

- The mismatch sigma (7.1%) is above the aim of about 6%. The diode and the legs contribute about equally. More gate area in either slows the bias line after BIAS_EN.
- The width is flatter over the corners than the profile the shapers were tuned for, mostly at sf_low (286 against 325 ps), where the fast nfet raises the short legs' current more than the long diode's.
- All figures are from the schematic. The extracted layout will add wiring on line2 and the starve node, and the load on line2 is to be trimmed to it.
