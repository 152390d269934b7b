# Pulse width set by the starve current in tx_pulse_former

The width of PLS_P and PLS_NB is the time line2 takes to fall from VDD to the threshold of the line3 inverter, plus a few gate delays. line2 falls through its switch (xmn_line2, gated by line1) into the starve node, and the starve legs below that node take a fixed multiple of IBIAS. The width code switches legs in and out.

## Cause

After the mirror was resized for mismatch, the starve node carried 6.9 fF of leg drains and wiring against 3.5 fF on line2. The starve node sits at VSS between pulses, so when the switch closed, line2 shared its charge with it and fell most of the way at once. The width was then set by gate delays and capacitance ratios, not by the starve current. The code lost its range (extracted 277, 286, 293 and 305 ps at tt for codes 0 to 3), and code 1 followed the logic over the corners (199 ps at ff_hot, 393 ps at ss_cold).

## Fix

- The diode is one finger of 0.42/1 at 10 uA, so the mirror runs at about 0.45 V overdrive. Its gm/I is low, which keeps the current mismatch down for a given gate area.
- The legs are fingers of 0.42/0.5, which carry about 18 uA each from little gate area. The base leg and the CODE0 leg have one finger, the CODE1 leg two, so codes 0 to 3 run 4, 3, 2 and 1 fingers.
- line2 carries several times the capacitance of the starve node, so charge sharing takes it down by a few hundred millivolts only and the rest of the fall is set by the starve current. In the schematic trials an nfet of 1/1 (gate on line2, source and drain on VSS) gave that load. In the layout the line2 wiring gives about 5 fF, and the nfet is cut to 0.42/0.3 to trim code 1 to about 300 ps.

The gate area on IBIAS is the trade. With the same finger (0.42/1) in the diode and eight leg fingers, the profile over the corners was the closest to the one the shapers were tuned for and the mismatch sigma was 4.4%, but the bias line carried so much gate that the width came out 10% narrow with FIRE 2 ns after BIAS_EN. Shorter legs cut that gate area by about four, at the cost of mismatch and some tracking between the diode and the legs at the skewed corners.

## Results

Extracted former in its own bench (benches/tx_pulse_former.sp, `signoff run signoff/tx_pulse_former.toml`), code 1, widths at half supply. "Before" is the extracted first layout.

| Corner | PLS_P before (ps) | PLS_P (ps) | PLS_NB (ps) | Width the shapers were tuned for (ps) |
|---|---|---|---|---|
| tt | 286 | 294 | 316 | 303 |
| ss_cold | 393 | 320 | 357 | 341 |
| sf_low | 384 | 269 | 303 | 325 |
| fs_low | 284 | 298 | 320 | 312 |
| ff_hot | 199 | 270 | 282 | 270 |

Width codes on the extracted former at tt (PLS_P): 245, 294, 370 and 608 ps for codes 0 to 3 (before: 277, 286, 293 and 305 ps), so code 0 is 0.83 and code 3 is 2.07 times code 1.

- Mismatch, 20 samples at tt, extracted: PLS_P 258 to 332 ps, sigma 18.2 ps (6.3% of the mean). PLS_NB 267 to 343 ps, sigma 17.1 ps (5.4%).
- Bias waking, extracted: with FIRE falling 2 ns after BIAS_EN instead of 10 ns, PLS_P is 3.6% narrower at tt, 3.2% at ss_cold and 4.6% at ff_hot. On the schematic it was 1.6 to 1.8%. The IBIAS wiring adds about 7 fF.
- Energy per symbol of the former plus IBIAS, macro energy bench at tt with the schematic former (load 1/1): 0.69 pJ positive (0.32 former, 0.37 IBIAS) and 0.81 pJ negative (0.44 former, 0.37 IBIAS), against 0.75 and 0.87 pJ before.
- Idle current of the macro at ff_hot with the schematic former: 320 nA (324 nA before).

The schematic has no wiring on line2, so it gives only 139 ps at tt. The macro's benches must use the extracted former.

## Layout

The former is drawn by tx_pulse_former in layout/leaves.py with the mosfet helper. One nfet row sits above the VSS strip and one pfet row below the VDD strip. Every nfet has its gate heads facing up and every pfet facing down, so each source or drain column runs away from its heads, either to its rail or to a met2 track in the lower or upper channel, and each gate bar runs in met1 to a track in the middle channel. An inverter's nfet and pfet share one slot and one gate stub. A net that lives in more than one channel is joined by a met3 riser. The legs are placed next to the diode and their footers after them, which cut IBIAS from about 13 to 6 um of middle track and improved the 2 ns waking from 4.1% to 3.4%. The cell is 1072 um2. LVS matches, and KLayout and Magic find no DRC error.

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

- The PLS_P mismatch sigma (6.3%) is a little above the aim of about 6%. On the schematic the diode and the legs contribute about equally. More gate area in either slows the bias line after BIAS_EN.
- With FIRE 2 ns after BIAS_EN the extracted width is 3 to 5% narrow, against an aim of 2%. Shorter IBIAS wiring or fewer leg fingers would help.
- The width is flatter over the corners than the profile the shapers were tuned for, mostly at sf_low (269 against 325 ps), where the fast nfet raises the short legs' current more than the long diode's.
- PLS_NB is 7% wider than PLS_P after extraction, as in the first layout.
