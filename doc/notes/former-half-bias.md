# tx_pulse_former at 5 uA, not kept

This former was built and drawn, passed its own configuration and then was set aside. On the macro its narrower pulses broke binding rows, and its width spread under mismatch grew. The last section gives the macro figures, and the former of before (10 uA) stands in the design.

This former took 5 uA on IBIAS, through the 50 fF of wiring that every bench carries. The diode is one finger of 1.26/1 um running at about 0.2 V overdrive, and each starve leg finger is 2.8/0.3 um. The legs keep their 1, 1 and 2 fingers (codes 0 to 3 run 4, 3, 2 and 1 fingers). Every device now has the junction areas and finger count of its drawing, 0.36 um2 per um of width for a contacted column with its own diffusion, and xmp_drvn3 is nf=2 as drawn.

## Bias line start

When BIAS_EN rises, the line has to come down from VDD to the diode's level (0.80 V at tt) before FIRE falls 10 ns later. The diode does that with its own current, which is well over 100 uA while the line is above 1.2 V. What is left after that decays with C/gm of the diode, and at 0.2 V overdrive its gm keeps that near 1.5 ns on about 75 fF. We compared the code 1 width with FIRE 10 ns after BIAS_EN against FIRE 40 ns after it (scratch deck build/former/harness.py, extracted former, the former bench's loads and reference mirror):

| Corner | PLS_P at 10 ns (ps) | PLS_P settled (ps) | PLS_NB at 10 ns (ps) | PLS_NB settled (ps) | Difference, P / NB (%) |
|---|---|---|---|---|---|
| tt | 313.2 | 318.0 | 324.1 | 329.0 | -1.5 / -1.5 |
| ss_cold | 400.9 | 405.0 | 417.8 | 421.9 | -1.0 / -1.0 |
| sf_low | 351.7 | 356.9 | 371.6 | 376.6 | -1.5 / -1.3 |
| fs_low | 355.8 | 360.6 | 366.1 | 370.7 | -1.3 / -1.2 |
| ff_hot | 258.9 | 263.7 | 265.7 | 270.4 | -1.8 / -1.7 |
| ss 1.62 V 70 C | 405.3 | 411.3 | 419.4 | 425.1 | -1.5 / -1.3 |
| ff 1.62 V 70 C | 310.0 | 315.5 | 319.7 | 325.1 | -1.7 / -1.7 |
| ff 1.98 V 0 C | 261.1 | 264.1 | 270.4 | 272.9 | -1.1 / -0.9 |
| ss 1.62 V 0 C, low res and cap | 400.9 | 405.1 | 417.8 | 421.9 | -1.0 / -1.0 |
| ff 1.98 V 70 C, high res and cap | 258.8 | 263.6 | 265.8 | 270.4 | -1.8 / -1.7 |

The old diode (0.42/1) at 5 uA gave 2.9% at tt, and a 0.42/3 diode, which runs at a higher VGS and so a smaller swing, gave 6 to 7%. The swing is smaller but the overdrive is larger, so C/gm grows.

We also tried a self-timed pull-down: a second diode of three times the width, switched in parallel for a short time after BIAS_EN. With an ideal 2 ns window it brought the error under 0.5%, but a 1 ns or 3 ns window gave 2 to 3%, because an undershoot recovers on 5 uA only. A timer of about 2 ns needs a long-L gate on en or a MOS capacitor, and those cost 0.03 to 0.09 pJ per symbol at tt, while a timer whose discharge is gated by IBIAS ran out while the line was still high. The low-overdrive diode needs no timer.

## Widths

Code 1 widths at half supply, leaf bench with the extracted former (`signoff run signoff/tx_pulse_former.toml --out build/former/run`, and the crossings from a scratch configuration with the corners of crossings/crossings.toml, `signoff sim build/former/former_crossings.toml former --corner ss_hot_low,ff_hot_low,ff_cold_high,ss_rc_low,ff_rc_high --samples 0`):

| Corner | PLS_P (ps) | PLS_NB (ps) | PLS_NB - PLS_P (ps) |
|---|---|---|---|
| tt | 313.2 | 324.1 | 10.9 |
| ss_cold | 402.3 | 419.7 | 17.4 |
| sf_low | 351.7 | 371.6 | 19.9 |
| fs_low | 355.8 | 366.1 | 10.3 |
| ff_hot | 258.6 | 265.4 | 6.8 |
| ss 1.62 V 70 C | 406.9 | 421.4 | 14.5 |
| ff 1.62 V 70 C | 309.2 | 318.9 | 9.7 |
| ff 1.98 V 0 C | 260.8 | 270.2 | 9.4 |
| ss 1.62 V 0 C, low res and cap | 402.4 | 419.7 | 17.3 |
| ff 1.98 V 70 C, high res and cap | 258.5 | 265.5 | 7.0 |

Every figure is inside 189 to 427.5 ps, the row with 5% to spare at each end. The least margin is PLS_NB at ss, 1.62 V, 70 C. With both shaper switch gates 30% wider, PLS_NB there is 421.7 ps, and with them 30% narrower PLS_P at ff_hot is 258.6 ps. `--at vdd=1.62 --at temp=70` on ss_cold gives the same figures as the crossing, but it keeps ss_cold's high res and cap, so the passives can only be crossed from a configuration of their own.

PLS_NB - PLS_P at tt is 10.9 ps (3.5% of PLS_P), against 12.7 ps before. PLS_NB ends on the drvn2 nfet and drvn3 pfet, and the offset is now set at the start of the pulses, by a narrower xmp_drvp2 (3 um) and a wider xmn_drvn3 (2.2 um).

Over 20 mismatch samples at tt (`signoff sim signoff/tx_pulse_former.toml former --corner tt --samples 20`), PLS_NB - PLS_P spreads more than before:

| Draw | Before: range, sigma (ps) | Now: range, sigma (ps) |
|---|---|---|
| seed 1 | -3.6 to 24.4, 7.8 | -9.5 to 34.9, 9.9 |
| seed 2 | 4.6 to 28.3, 6.1 | -2.2 to 27.2, 8.8 |

A first cut with the driver inputs at 0.64/1.6 um and NOR3 pfets of 1.5 um doubled the spread (17.1 ps), so both are back at 1.2/3 and 2 um. Restoring the old sizes of the second and third driver stages one at a time, or widening the line_bb driver, changed the sigma by less than the noise of 20 samples. The cause of the remaining 30% has not been found.

## Energy

Energy run at tt, leaves extracted (`signoff sim signoff/ustpulse.toml energy --corner tt`):

| Figure | Before (10 uA) | Now (5 uA) | Budget |
|---|---|---|---|
| former, positive symbol (pJ) | 0.73 | 0.71 | 0.40 |
| former, negative symbol (pJ) | 0.87 | 0.80 | 0.45 |
| IBIAS pin (pJ) | 0.41 | 0.25 | 0.25 |
| pulse energy, positive / negative (pJ) | 3.94 / 3.08 | 2.57 / 2.29 | |

The former misses its budget. Split by supply in the scratch deck at tt, positive symbol: input buffers 0.20 pJ, the IBIAS pull-up 0.11 pJ, delay line 0.11 pJ, line_b buffer 0.11 pJ, NOR3 gates 0.06 pJ and the PLS_P driver 0.11 pJ (the PLS_NB driver takes 0.19 pJ in the negative symbol, 0.29 pJ before). The wiring of fire_i, pol_b, pol_i and line_bb is most of the input and line_b figures. The pull-up lifts the line over 1 V after BIAS_EN falls, and a weaker one moves that charge onto the IBIAS pin, whose budget is already used.

## Macro

The pulse bench at every corner and code (`signoff sim signoff/ustpulse.toml pulse --samples 0`, the shapers as committed) keeps the codes in order, but the narrower PLS widths take the positive width at ff_hot to 144 ps at code 1 and 137 ps at code 0, under the 150 ps row. The negative peak at sf_low falls to 73 mV. Before the change the same bench gave 220 ps at tt, where it now gives 151 ps.

## Fault

tests/faults/pls_nb_uninverted.patch was regenerated against the new files. Applied to a scratch copy, the idle bench at tt gives out_start_error_pct = 99.996.

## On the macro

The antenna width falls faster than the PLS width, at about 1.15 ps per ps at tt, and the ratio of the slow to the fast corner leaves no room under the 427.5 ps ceiling. We trimmed the line2 load (xmn_load, w 0.42 um) in three steps and ran the pulse bench on the extracted leaves with the released shapers (`signoff sim signoff/ustpulse.toml pulse`, five corners, codes 0 to 3):

| xmn_load l (um) | PLS_NB at ss_cold (ps) | Narrowest width at the antenna (ps) | Least peak (mV) |
|---|---|---|---|
| 0.3 | 419.7 | 137 (ff_hot, code 0) | 73.4 (sf_low, code 1, negative) |
| 0.5 | 429.1 | 142.4 (ff_hot, code 0) | 70.5 (sf_low, code 0, negative) |
| 0.75 | 442.6 | 150.8 (ff_hot, code 0) | 74.9 (sf_low, code 0, negative) |
| 0.9 | 450.1 | 155.2 (ff_hot, code 0) | 78.5 (sf_low, code 0, negative) |

No trim held the 150 ps width, the 75 mV peak and the 450 ps former row together, so the 10 uA former came back. Its pulse energies with the release were 2.57 and 2.29 pJ at tt at the first trim, against 2 pJ for the stretch rows.
