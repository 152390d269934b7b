# ustpulse

ustpulse is an impulse-radio UWB transmitter macro for a SKY130 body-sensor chip. It sends one bi-phase Gaussian pulse per bit into a 50 ohm antenna from a single 1.8 V rail, for under 4 pJ per pulse, and idles at leakage between symbols. The pulse generator follows the RC Gaussian shaper of "Data Modulation Technique and Modulator/Demodulator Circuit Designs for Ultra Wideband Applications" (doctoral thesis, 2009), section 3.4, reworked so that its shapers draw nothing between symbols.

```
              IBIAS  BIAS_EN   CODE[1:0]
                 |      |         |
 FIRE ---->+-----v------v---------v--+  PLS_P  +------------+  GP  +-----------+
 POL  ---->| tx_pulse_former         |-------->| tx_shaper_p|----->|           |
           | starved inverted delay  |         +------------+      | tx_output |--- OUT --+-- 1 nF --+-- ANT
           | line, two NOR3 gates    |  PLS_NB +------------+  GN  | push-pull |          |          |
           +-------------------------+-------->| tx_shaper_n|----->|           |    tx_midrail   50 ohm || 100 nH
 HOLD ---------------------------------------->+------------+      +-----------+    (8 Mohm)      (bench parts)
 ustpulse_ctrl (SystemVerilog, 100 MHz): FIRE, POL, BIAS_EN, HOLD, busy
```

## Results

The figures below come from the run `signoff run signoff/ustpulse.toml` of this revision. The four drawn leaves (tx_pulse_former, tx_shaper_p, tx_shaper_n, tx_output) are simulated from their layouts as Magic extracts them, with capacitance only. tx_midrail, the estimated wire loads between the leaves in ustpulse_tx, and the kit buffers of the benches are simulated from their schematics. For that reason signoff's table marks every row "on the schematic", although each run's cells.spice shows the four leaves "extracted by Magic". The model rows compare the real-number model with the same extracted transistors. The logic and flow rows are RTL simulation and the stock flow, which run once. The worst value over the five corners is given, with its corner. The run ended with `SIGNOFF PASS ustpulse`.

| Row | Limit | Worst | Unit | Where | Range | Status |
|---|---|---|---|---|---|---|
| Link, 32-bit pattern (tx_pattern) | at least 32 | 32 | bits | tt | 32 to 32 | met |
| Width, positive (width_pos) | 150 to 600 | 196.2 | ps | ff_hot | 196.2 to 215.6 | met |
| Width, negative (width_neg) | 150 to 600 | 187.0 | ps | sf_low | 187.0 to 219.7 | met |
| Peak, positive (peak_pos) | at least 75 | 90.9 | mV | ss_cold | 90.9 to 221.1 | met |
| Peak, negative (peak_neg) | at least 75 | 99.4 | mV | ss_cold | 99.4 to 223.8 | met |
| Gaussian fit, positive (fit_pos) | at least 0.85 | 0.979 | | sf_low | 0.979 to 0.987 | met |
| Gaussian fit, negative (fit_neg) | at least 0.85 | 0.987 | | ff_hot | 0.987 to 0.990 | met |
| Balance (peak_balance) | at most 20 | 9.3 | % | ss_cold | 0.2 to 9.3 | met |
| Balance, 20 mismatch samples at tt | at most 20 | 4.8 | % | tt sample 8 | 0.5 to 4.8 | met |
| Energy, positive pulse (energy_pos) | at most 4 | 3.03 | pJ | tt | | met |
| Energy, negative pulse (energy_neg) | at most 4 | 2.71 | pJ | tt | | met |
| Average power at 1 Mpulse/s (average_power) | at most 5 | 3.27 | uW | tt | | met |
| Idle current (idle_current) | at most 500 | 320 | nA | ff_hot | 161 to 320 | met |
| Idle current after a burst | at most 500 | 321 | nA | ff_hot | 161 to 321 | met |
| Balance, OUT 0.15 V above mid-rail | at most 20 | 16.6 | % | ss_cold | 7.2 to 16.6 | met |
| Balance, OUT 0.15 V below mid-rail | at most 20 | 6.8 | % | fs_low | 0.7 to 6.8 | met |
| Peaks with OUT 0.15 V off mid-rail | at least 75 | 87.1 | mV | ss_cold, above | | met |
| Widths, 20 mismatch samples at tt | 150 to 600 | 189.5 | ps | tt sample 11, positive | 189.5 to 238.7 | met |
| Peaks, 20 mismatch samples at tt | at least 75 | 152.7 | mV | tt sample 5, positive | 152.7 to 163.1 | met |
| Settled offset (project row) | at most 75 | 30.1 | mV | sf_low | 1.3 to 30.1 | met |
| Settled offset, 20 mismatch samples at tt (project row) | at most 75 | 70.2 | mV | tt sample 20 | 2.4 to 70.2 | met |
| Energy split against the macro (project row) | at most 2 | 0.00 | % | tt | | met |
| Model against transistors, width (model_width) | at most 10 | 0.85 | % | ss_cold | 0.53 to 0.85 | met |
| Model against transistors, peak (model_peak) | at most 15 | 0.22 | % | sf_low | 0.09 to 0.22 | met |
| Stretch: -10 dB bandwidth of the model's pulse train (model_bandwidth) | at least 1.5 | 2.51 | GHz | ss_cold | 2.51 to 2.71 | met (stretch) |
| Logic bench failures (logic_bench) | at most 0 | 0 | | once | | met |
| Unknown outputs after reset (logic_reset) | at most 0 | 0 | | once | | met |
| Routing violations in the stock flow (flow_violations) | at most 0 | 0 | | once | | met |
| Worst slack, slow corner, 5% derate (flow_slack_slow) | at least 0 | 0.981 | ns | ss_n40C_1v60 | | met |
| Worst slack, fast corner, 5% derate (flow_slack_fast) | at least 0 | 0.304 | ns | ff_n40C_1v95 | | met |
| Widths at codes 0, 2 and 3 (project rows) | 150 to 600 | 163.9 | ps | sf_low, code 0, negative | 163.9 to 454.1 | met |
| Peaks at codes 0, 2 and 3 (project rows) | at least 75 | 87.2 | mV | ss_cold, code 0, positive | 87.2 to 224.7 | met |
| Stretch: positive pulse energy | at most 2 | 3.03 | pJ | tt | | missed (stretch) |
| Stretch: negative pulse energy | at most 2 | 2.71 | pJ | tt | | missed (stretch) |

Only the two stretch rows on energy are missed. They stand in `signoff/pending`. The timing control draws 5.84 pJ per symbol at 100 MHz with back-to-back symbols (the flow's power report at the typical corner, doc/timing_control.md), which is reported apart from the macro's energy and is not part of the energy rows. The six kit buffers that drive the macro's logic pins take 0.12 to 0.13 pJ per symbol (energy bench at tt). The full table of every corner and sample is written by each run to `build/signoff/ustpulse/spec/table.md`, and the figures to `values.csv` beside it.

Each drawn leaf also has its own configuration, with zero DRC errors, an LVS match and one row on the leaf alone (`signoff run signoff/LEAF.toml`, leaves extracted, worst corner ss_cold for every row):

| Leaf | Row | Limit | Worst |
|---|---|---|---|
| tx_pulse_former | PLS_P and PLS_NB width at code 1, loaded with both shapers | 180 to 450 ps | 417 ps (PLS_P), 447 ps (PLS_NB) |
| tx_shaper_p | peak positive output current into the antenna network, driven by the extracted former, loaded by tx_output | at least 1.7 mA | 2.06 mA |
| tx_shaper_n | peak negative output current, the same way | at least 1.7 mA | 2.30 mA |
| tx_output | peak output current of both polarities, GP and GN driven by the shapers | at least 1.7 mA | 1.96 mA (positive) |

### Energy by block

The energy bench carries a second copy of the macro wired leaf by leaf, with one supply sense per leaf (energy run at tt, leaves extracted). The output stage's share is given less VDD dQ/2 for the charge that the pulse leaves in the coupling capacitor, so the column sums to the pulse energy.

| Block | Positive pulse (pJ) | Negative pulse (pJ) |
|---|---|---|
| tx_pulse_former | 0.70 | 0.84 |
| IBIAS (gated bias) | 0.38 | 0.38 |
| tx_shaper_p | 0.34 | 0.04 |
| tx_shaper_n | 0.03 | 0.53 |
| tx_output, less VDD dQ/2 | 1.58 | 0.92 |
| Total | 3.03 | 2.71 |

### Settled offset and pulse rate

With alternating data, each pulse pair leaves a small net charge in the coupling capacitor (`pair_charge_pc`, -0.002 to +0.029 pC over the corners), and OUT settles where the divider returns it. At 1 Mpulse/s the settled offset stays within 75 mV at every corner, with the worst figure of 30.1 mV at sf_low. The offset scales with the pulse rate, so the highest sustained rate at which it stays within 75 mV is 2.49 Mpulse/s, set by sf_low (`highest_rate_mpps`, pulse run, leaves extracted). Under device mismatch the worst of the 20 samples at tt (70.2 mV at 1 Mpulse/s) lowers this to 1.07 Mpulse/s.

The crossings of supply, temperature and passives that the corners leave out are run by `make crossings` and recorded in doc/crossings.md. Every row is met there.

## Blocks

| Block | File | Function |
|---|---|---|
| tx_pulse_former | spice/tx_pulse_former.spice | input buffers, gated bias, current-starved inverted delay line with width code, buffered line_b, one NOR3 per polarity, switch drivers |
| tx_shaper_p | spice/tx_shaper_p.spice | switch, res_high_po and MIM capacitor into GP, clamp of GP while HOLD is high |
| tx_shaper_n | spice/tx_shaper_n.spice | the complementary shaper into GN, clamp of GN |
| tx_output | spice/tx_output.spice | the GP and GN diodes and the common-source PMOS and NMOS with drains tied at OUT (mirror ratios 3 and 5) |
| tx_midrail | spice/tx_midrail.spice | res_xhigh_po divider of 8 Mohm that holds OUT at VDD/2 |
| ustpulse_tx | spice/ustpulse_tx.spice | top level of the macro, with the estimated wire loads between the leaves |
| ustpulse_ctrl | rtl/ustpulse_ctrl.sv | symbol timing control, described in doc/timing_control.md |
| ustpulse_model | rtl/ustpulse_model.sv | real-number model of ustpulse_tx for Icarus, fitted at each corner, described in doc/model.md |
| flow script | flow/flow.sh, flow/config.mk, flow/ustpulse_ctrl.sdc | the stock OpenROAD flow on ustpulse_ctrl (sky130hd, 100 MHz), its slack, violations and energy per symbol |

The width code is a static pin. Code 1 (CODE0 high, CODE1 low) is nominal, 0 is the narrowest and 3 the widest. POL high sends a positive pulse.

Each symbol lasts 50 ns (five cycles of 100 MHz). The control raises BIAS_EN and FIRE, releases HOLD and sets POL at the start of the symbol, drops FIRE 10 ns later (the pulse forms at this edge), and restores BIAS_EN and HOLD at 20 ns. The clock may be stopped only while busy is low.

The sizes come from the gm/ID table `doc/tables/gmid.csv` and the starved-inverter delay table `doc/tables/inverter_delay.csv`, both generated by the scripts in `tools/` from ngspice sweeps (`make tables`).

## Layout

The scripts in `layout/` draw the four leaves with gdstk into build/gds (`make layout`), one file for each cell (the two shapers share one plan) around the device function in layout/devices.py, and layout/leaves.py writes them. GDS is built, never committed. Transistors are drawn from the kit's layers by one device function, and the resistors and MIM capacitors are the kit's devices. Placement and wiring are written out for each cell.

| Leaf | Size (um) | Drawn |
|---|---|---|
| tx_output | 38.4 x 9.5 | each mirror as one array of 6 um fingers, the diode fingers spread among the output fingers, dummies at both ends, tap ring around each half |
| tx_shaper_p | 31.6 x 18.5 | switch, res_high_po w 2.4 l 1.2, MIM 18 x 18 um, clamp and HOLD inverters |
| tx_shaper_n | 29.5 x 12.6 | switch, res_high_po w 7.9 l 4.7, MIM 12 x 12 um, clamp and HOLD inverters |
| tx_pulse_former | 62.7 x 18.1 | one row of NMOS and one of PMOS, met2 channels between them |

Every port is labelled on metal in the top cell, and each leaf has one VSS. `make plots` draws the pictures in doc/plots from the built GDS, and the datasheet's plots from the files of a run of the pulse and energy benches in build/signoff/ustpulse.

![tx_output](doc/plots/layout_tx_output.png)

## Running it

The project needs ngspice 45 with its XSPICE d_cosim and Icarus interface, Icarus Verilog, Magic, netgen and KLayout for the drawn leaves, OpenROAD, Yosys and OpenROAD-flow-scripts under $FLOW_HOME for the flow, Python 3 with venv (the packages in requirements.txt, gdstk among them), the SKY130 kit under $PDK_ROOT, and the sign-off command `signoff`, which judges every row against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine two commands do all the set-up:

```
make link     # the main job: the 32-bit link at the typical corner
make test     # the tests: pytest on the measurement code, then signoff run on each configuration in signoff/
```

`make link` prints `bits_correct`. `.ci/run` installs the packages that the project uses and runs `make test`, then prints `signoff/pending` and its wall time.

The sign-off configurations are signoff/ustpulse.toml (every row of the specification, on the macro) and one configuration of kind analog for each drawn leaf (signoff/tx_output.toml, tx_shaper_p.toml, tx_shaper_n.toml, tx_pulse_former.toml), which runs DRC, LVS, extraction and the leaf's own row. `make crossings` runs the crossings outside CI.

## Benches

| Bench | Deck | What it runs |
|---|---|---|
| link | benches/link.sp | ustpulse_ctrl in Icarus through d_cosim sends the pattern B5C31E6A (hex, MSB first) at 20 Msymbol/s; measure/link.py recovers the bits |
| pulse | benches/pulse.sp | one positive and one negative symbol, with the replica divider for the settled offset; 20 mismatch samples at tt for width, peak, balance and settled offset; width and peak at codes 0, 2 and 3 |
| pulse_offset_up, pulse_offset_down | benches/pulse_offset_*.sp | the pulse bench with OUT started 0.15 V above or below mid-rail |
| energy | benches/energy.sp | the same two symbols into an instance of ustpulse_tx, then the clock stopped, next to a second copy wired leaf by leaf (benches/energy_split.inc); the macro's input buffers on their own supply (buffer_energy_pos_pj, buffer_energy_neg_pj) |
| idle | benches/idle.sp | the clock stopped from the start |
| idle_burst | benches/idle_burst.sp | four bits, then the clock stopped as soon as busy is low |
| former | benches/tx_pulse_former.sp | the former alone at code 1, loaded with both shapers and tx_output, OUT held at mid-rail; PLS_P and PLS_NB widths at half supply |
| drive | benches/tx_shaper_p.sp, tx_shaper_n.sp | one shaper driven by the extracted former and loaded by tx_output into the antenna network; peak output current |
| output_current | benches/tx_output.sp | tx_output driven by both shapers and the former; peak current of each polarity |
| model | measure/model.py (command) | single pulses fitted, the model in Icarus against eight transistor symbols (bits 11000110), and the spectrum of a long model pulse train |
| logic | benches/logic.sh (command) | ustpulse_ctrl into the model in Icarus, self-checking, with the reset test (doc/timing_control.md) |
| flow | flow/flow.sh (command) | the stock OpenROAD flow on ustpulse_ctrl for sky130hd at 100 MHz, slow and fast corners with a 5% derate, and the control's energy per symbol |

Logic signals reach the macro through sky130_fd_sc_hd__buf_2 cells on a supply of their own. The width code is the deck parameter `code` (1 unless a row's `at` sets it). IBIAS comes from a 10 uA reference through a kit PMOS mirror. The antenna network is a 1 nF coupling capacitor, 50 ohm, and a 100 nH shunt with 21 ohm in series.

A bit counts as correct only when the largest excursion in its slot has the expected sign and at least 37.5 mV, and no other excursion in the slot exceeds a third of it. The energy of a pulse is the charge that enters the VDD and IBIAS pins over its 50 ns slot, times VDD, less the idle draw over the slot, and less VDD dQ/2 for the signed charge dQ that the pulse moved into the coupling capacitor, which the divider returns later. The energy rows come from the pins of the ustpulse_tx instance. The second copy in the energy bench has its own buffers, reference mirror and antenna network, and one supply sense per leaf, and gives the energy by block. Its body must be kept equal to ustpulse_tx when the leaves change, and `split_difference_pct` (the larger over the two pulses of the difference between the two copies' pulse energies, over the macro's) shows when the two have drifted apart.

The settled offset is the level that OUT drifts to when the two polarities move unequal charge. The charge of each pulse is the coupling capacitance times the change of v(out) - v(ant) from just before its pulse window to the end of its slot. The pair's sum (`pair_charge_pc`), times 0.5 MHz (one pair per 2 us at 1 Mpulse/s), times the divider's Thevenin resistance gives `settled_offset_mv`. The Thevenin resistance is a quarter of the replica divider's VDD over its current, with the temperature term below applied, and the output stage's own feedback is left out. For example, 0.2 pC a pair through 2 Mohm settles at 200 mV. The offset scales with the pulse rate, so `highest_rate_mpps` is 1 Mpulse/s times 75 mV over the settled offset.

Idle current is the VDD pin current plus the IBIAS pin current, averaged over a transient with the clock stopped, plus the temperature term of the divider that ngspice leaves out of res_xhigh_po (printed as `divider_term_na`). Every measurement script fails when OUT does not start within 5% of VDD/2 (or of its intended offset).

## Documents

- doc/design_review.rst: the findings of the design review, with the test or run that covers each.
- doc/timing_control.md: the timing control, its co-simulation harness, its logic bench and reset test, and the stock flow.
- doc/model.md: the real-number model, its fit and its bench.
- doc/crossings.md: the crossings of supply, temperature and passives outside the five corners.
- doc/datasheet.md: the datasheet, with the results at every corner, the model and the timing control, the width codes, energy by block, the coupling charge and the changes from the published design.
- doc/plots/: the layout pictures and the datasheet's plots, drawn by tools/plots.py.
- doc/notes/: one short note for each design failure met on the way, with its cause and fix.
