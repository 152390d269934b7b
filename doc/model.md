# Real-number model

`rtl/ustpulse_model.sv` is a SystemVerilog model of ustpulse_tx for system and logic simulation in Icarus (`iverilog -g2012`). On each falling FIRE while BIAS_EN is high and HOLD is low it puts one sampled Gaussian on ANT, positive when POL is high. Each pulse also moves its charge into the 1 nF coupling capacitor, and the divider returns it, so OUT wanders with the data as it does on the chip.

## Equations

For a falling FIRE at t_f, with W, P, D and Q the width, peak, delay and charge of the polarity that POL selects:

```
sigma  = W / 2.3548                                     (W is the full width at half maximum)
ANT(t) = +/-P exp(-(t - t_f - D)^2 / (2 sigma^2))       for |t - t_f - D| < 4 sigma, else 0
Vc     = VDD/2 + (Vc(t0) - VDD/2) exp(-(t - t0) / (R_th C))
OUT    = ANT + Vc
```

Vc is the voltage across the coupling capacitor (OUT less ANT). During a pulse each sample adds its share of Q/C to Vc, in proportion to the Gaussian, so the whole charge has gone in by the end of the pulse. With R_th of about 2 Mohm and C of 1 nF the time constant is about 2 ms, so a run of same-polarity bits walks OUT off mid-rail by about 1 mV a pulse, and it takes milliseconds to come back. ANT is sampled every `sample_ps`. OUT is brought up to date at every sample and at every edge of FIRE, POL, BIAS_EN and HOLD, and holds in between.

The width code is not modelled. CODE0 and CODE1 are ports so that the model drops in for the macro, and the numbers are those of the code that the fit was made at (code 1).

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| fire | input | logic | a pulse forms at its falling edge |
| pol | input | logic | high for a positive pulse |
| bias_en | input | logic | must be high at the falling FIRE |
| hold | input | logic | must be low at the falling FIRE |
| code0, code1 | input | logic | width code, not modelled |
| ant | output | real | antenna voltage in V, 0 between pulses |
| out | output | real | OUT in V, mid-rail plus the wander of the coupling charge |

## Parameters

Every parameter has a plusarg of the same name in lower case (`+width_pos_ps=210.5`), which overrides it. The defaults are the model bench's fit at tt.

| Parameter | Default | Unit | Meaning |
|---|---|---|---|
| WIDTH_POS_PS, WIDTH_NEG_PS | 203.8, 216.9 | ps | full width at half maximum |
| PEAK_POS_MV, PEAK_NEG_MV | 155.3, 159.8 | mV | peak magnitude at ANT |
| DELAY_POS_PS, DELAY_NEG_PS | 1150, 1208 | ps | peak after the start of FIRE's falling edge |
| CHARGE_POS_PC, CHARGE_NEG_PC | 1.034, -1.027 | pC | signed charge that one pulse moves into the coupling capacitor |
| VDD | 1.8 | V | supply, OUT rests at half of it |
| THEVENIN_MOHM | 1.79 | Mohm | divider's Thevenin resistance at OUT (7.2 Mohm end to end) |
| COUPLING_NF | 1.0 | nF | coupling capacitor |
| SAMPLE_PS | 10 | ps | sample step of ANT |

## Model bench

The command bench `model` (`measure/model.py`) runs at every corner on the whole extracted macro, in the run folder that signoff gives it. Its `cell` list names ustpulse_tx, so `$SIGNOFF_NETLIST` carries the macro's extraction, and the decks include no schematic of it. It writes its own ngspice decks around `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with the bench network, the kit buffers and the reference mirror of the pulse bench.

1. `single.sp` sends one positive and one negative symbol (benches/pulse_symbols.inc) with the replica divider. The fit takes the width and peak as the pulse bench measures them, the delay from the start of FIRE's fall to the peak, and the charge as the coupling capacitance times the step of OUT less ANT over the pulse's slot. The Thevenin resistance comes from the replica divider with the kit's temperature term, as in the pulse bench.
2. The fit goes to `fit.txt` as plusargs.
3. The model runs in Icarus (`benches/model_tb.sv`) on the bits 1,1,0,0,0,1,1,0, timed as ustpulse_ctrl times its symbols: FIRE and BIAS_EN rise and HOLD falls at the symbol start, FIRE falls 10 ns later, and BIAS_EN and HOLD return at 20 ns, with one symbol every 50 ns from 20 ns.
4. `train.sp` sends the same eight symbols through the whole chain, from PWL sources through sky130_fd_sc_hd__buf_2.
5. Each of the eight pulses is measured in the model and in the transistors as the pulse bench measures them. `width_error_pct` and `peak_error_pct` are the worst over the eight of |model - transistor| / transistor, and `width_error_symbol` and `peak_error_symbol` say which pulse it was (0 is the first).
6. The model then sends 1000 symbols of random polarity (numpy's default generator, seed 20). The power spectrum of ANT, held onto a 10 ps grid, is taken by Welch's method (Hann window, segments of 16384 samples, half overlap, mean kept) and normalised to its maximum. `bandwidth_10db_ghz` is the width of the band around the maximum within 10 dB of it. A Gaussian pulse has its maximum at zero frequency, so this is the frequency where the spectrum has fallen by 10 dB (1.90 GHz for a 300 ps Gaussian). The spectrum up to 10 GHz goes to `spectrum.csv` (frequency_ghz, power_db) for the datasheet.

Both transistor runs use a print step of 10 ps and a maximum step of 20 ps, and save only ANT and OUT (and the replica divider in the first). Each run must start with OUT within 5% of VDD/2, and any failed simulation, missing output or unreadable line ends the bench with an error. Every other line that the bench prints is a figure, so ngspice, iverilog and vvp write only to their logs in the run folder.

A bench at one corner takes about 45 s on one core:

```
PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/ustpulse.toml model --corner tt --out build/model
```

## Results

The figures come from the sign-off run of this revision, `signoff run signoff/ustpulse.toml` (run by `make test`), on the whole extracted macro. `signoff sim` of the model bench alone at tt gives the same.

| Figure | tt | ss_cold | sf_low | fs_low | ff_hot | Limit |
|---|---|---|---|---|---|---|
| width_error_pct | 0.38 | 0.98 | 0.74 | 0.72 | 0.41 | at most 10 |
| peak_error_pct | 0.19 | 0.64 | 0.39 | 0.09 | 0.10 | at most 15 |
| bandwidth_10db_ghz | 2.87 | 2.63 | 2.71 | 2.71 | 2.91 | at least 1.5 (stretch) |

The fit at tt and ss_cold:

| Fit | tt | ss_cold |
|---|---|---|
| width, positive / negative (ps) | 187.9 / 202.2 | 205.1 / 200.8 |
| peak, positive / negative (mV) | 151.6 / 149.9 | 88.6 / 92.3 |
| delay, positive / negative (ps) | 1130 / 1168 | 1630 / 1710 |
| charge, positive / negative (pC) | 0.825 / -0.841 | 0.574 / -0.572 |
| Thevenin resistance (Mohm) | 1.79 | 2.21 |

On the transistors a pulse that follows one of the same polarity comes out within 1% of the single pulse, because each shaper's release restores its gate node about a nanosecond after its own pulse, and the clamps hold it there from 10 ns later.

## Planted fault

`tests/faults/shaper_clamp_unstrapped.patch` leaves out the met2 straps from the release and clamp drains to the gate node in the shaper plan that both shapers share, with both schematics changed to match. Neither the release nor the clamp then reaches GP or GN, and between symbols each gate node is held only by its diode. The single pulses that the model is fitted to start from the operating point, while a pulse that follows one of its own polarity starts from wherever the last pulse left its gate node. Any fault without such memory would move the fit and the eight-symbol run together and never fail the model rows. A release left unconnected alone is such a fault once the clamps restore the gate before the next symbol, so it has a planted fault of its own (`release_unconnected`, caught by the tail rows). This one is aimed at model_width.

Under the fault, the faults check of the sign-off run of this revision found model_width missed at every corner (whole macro extracted):

| Corner | tt | ss_cold | sf_low | fs_low | ff_hot |
|---|---|---|---|---|---|
| width_error_pct | 18.7 | 26.8 | 27.8 | 23.5 | 11.8 |
| peak_error_pct | 5.7 | 8.5 | 6.8 | 4.7 | 2.8 |

At tt the second positive pulse comes out 248 ps wide against the fitted 207 ps, and the negative pulses that follow another negative one 266 ps against 216 ps.
