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

Every figure below comes from the schematic (hand-written SPICE with junction areas and estimated wire loads, simulated in ngspice 45), from the run `signoff run signoff/ustpulse.toml` of this revision. Nothing is drawn or extracted yet, and the real-number model does not exist yet. The worst value over the five corners is given, with its corner.

| Row | Limit | Worst | Unit | Corner | Range over corners | Status |
|---|---|---|---|---|---|---|
| Link, 32-bit pattern (tx_pattern) | at least 32 | 32 | bits | tt | 32 to 32 | met on the schematic |
| Width, positive (width_pos) | at least 150, at most 600 | 207.49 | ps | ff_hot | 207.49 to 229.57 | met on the schematic |
| Width, negative (width_neg) | at least 150, at most 600 | 208.05 | ps | ss_cold | 208.05 to 217.58 | met on the schematic |
| Peak, positive (peak_pos) | at least 75 | 85.566 | mV | ss_cold | 85.566 to 214.64 | met on the schematic |
| Peak, negative (peak_neg) | at least 75 | 95.096 | mV | ss_cold | 95.096 to 207.16 | met on the schematic |
| Gaussian fit, positive (fit_pos) | at least 0.85 | 0.97542 |  | tt | 0.97542 to 0.97976 | met on the schematic |
| Gaussian fit, negative (fit_neg) | at least 0.85 | 0.96217 |  | ff_hot | 0.96217 to 0.97716 | met on the schematic |
| Balance (peak_balance) | at most 20 | 14.696 | % | sf_low | 1.0232 to 14.696 | met on the schematic |
| Balance, 20 mismatch samples at tt (peak_balance_mismatch) | at most 20 | 3.6957 | % | tt sample 3 | 0.25707 to 3.6957 | met on the schematic |
| Energy, positive pulse at tt (energy_pos) | at most 4 | 2.2831 | pJ | tt | 2.2831 to 2.2831 | met on the schematic |
| Energy, negative pulse at tt (energy_neg) | at most 4 | 2.023 | pJ | tt | 2.023 to 2.023 | met on the schematic |
| Average power at 1 Mpulse/s, tt (average_power) | at most 5 | 2.5526 | uW | tt | 2.5526 to 2.5526 | met on the schematic |
| Idle current (idle_current) | at most 500 | 323.89 | nA | ff_hot | 161.03 to 323.89 | met on the schematic |
| Balance, OUT 0.15 V above mid-rail | at most 20 | 30.999 | % | sf_low | 1.098 to 30.999 | missed on the schematic |
| Balance, OUT 0.15 V below mid-rail | at most 20 | 26.764 | % | fs_low | 0.20643 to 26.764 | missed on the schematic |
| Idle current after a burst (idle_current_after_burst) | at most 500 | 325.08 | nA | ff_hot | 161.19 to 325.08 | met on the schematic |

The model, logic-bench and flow rows are not measured yet, and the two balance rows with OUT started off mid-rail are missed at the skewed corners. Both stand in `signoff/pending`. The timing control's own energy per symbol is not yet reported.

The full table of every corner is written by each run to `build/signoff/ustpulse/spec/table.md`. Rows that are not met, and parts not built yet, are listed in `signoff/pending`.

## Blocks

| Block | File | Function |
|---|---|---|
| tx_pulse_former | spice/tx_pulse_former.spice | input buffers, gated bias, current-starved inverted delay line with width code, one NOR3 per polarity, switch drivers |
| tx_shaper_p | spice/tx_shaper_p.spice | RC shaper into a diode-connected PMOS, clamp of GP while HOLD is high |
| tx_shaper_n | spice/tx_shaper_n.spice | the complementary shaper into a diode-connected NMOS, clamp of GN |
| tx_output | spice/tx_output.spice | common-source PMOS and NMOS with drains tied at OUT |
| tx_midrail | spice/tx_midrail.spice | res_xhigh_po divider of 8 Mohm that holds OUT at VDD/2 |
| ustpulse_tx | spice/ustpulse_tx.spice | top level of the macro |
| ustpulse_ctrl | rtl/ustpulse_ctrl.sv | symbol timing control, described in doc/timing_control.md |

The width code is a static pin. Code 1 (CODE0 high, CODE1 low) is nominal, 0 is the narrowest and 3 the widest. POL high sends a positive pulse.

Each symbol lasts 50 ns (five cycles of 100 MHz). The control raises BIAS_EN and FIRE, releases HOLD and sets POL at the start of the symbol, drops FIRE 10 ns later (the pulse forms at this edge), and restores BIAS_EN and HOLD at 20 ns. The clock may be stopped only while busy is low.

The sizes come from the gm/ID table `doc/tables/gmid.csv` and the starved-inverter delay table `doc/tables/inverter_delay.csv`, both generated by the scripts in `tools/` from ngspice sweeps (`make tables`).

## Running it

The project needs ngspice 45 with its XSPICE d_cosim and Icarus interface, Icarus Verilog, Python 3 with venv, and the sign-off command `signoff`, which judges every row against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine two commands do all the set-up:

```
make link     # the main job: the 32-bit link at the typical corner
make test     # the tests: pytest on the measurement code, then signoff run on each configuration in signoff/
```

`make link` prints `bits_correct`. `.ci/run` installs the packages that the project uses and runs `make test`, then prints `signoff/pending` and its wall time.

## Benches

| Bench | Deck | What it runs |
|---|---|---|
| link | benches/link.sp | ustpulse_ctrl in Icarus through d_cosim sends the pattern B5C31E6A (hex, MSB first) at 20 Msymbol/s; measure/link.py recovers the bits |
| pulse | benches/pulse.sp | one positive and one negative symbol, with the replica divider for the settled offset; 20 mismatch samples at tt for width, peak, balance and settled offset |
| pulse_offset_up, pulse_offset_down | benches/pulse_offset_*.sp | the pulse bench with OUT started 0.15 V above or below mid-rail |
| energy | benches/energy.sp | the same two symbols into an instance of ustpulse_tx, then the clock stopped, next to a second copy wired leaf by leaf (benches/energy_split.inc) |
| idle | benches/idle.sp | the clock stopped from the start |
| idle_burst | benches/idle_burst.sp | four bits, then the clock stopped as soon as busy is low |

Logic signals reach the macro through sky130_fd_sc_hd__buf_2 cells on a supply of their own. IBIAS comes from a 10 uA reference through a kit PMOS mirror. The antenna network is a 1 nF coupling capacitor, 50 ohm, and a 100 nH shunt with 21 ohm in series.

A bit counts as correct only when the largest excursion in its slot has the expected sign and at least 37.5 mV, and no other excursion in the slot exceeds a third of it. The energy of a pulse is the charge that enters the VDD and IBIAS pins over its 50 ns slot, times VDD, less the idle draw over the slot, and less VDD dQ/2 for the signed charge dQ that the pulse moved into the coupling capacitor, which the divider returns later. The energy rows come from the pins of the ustpulse_tx instance. The second copy in the energy bench has its own buffers, reference mirror and antenna network, and one supply sense per leaf, and gives the energy by block. Its body must be kept equal to ustpulse_tx when the leaves change, and `split_difference_pct` (the larger over the two pulses of the difference between the two copies' pulse energies, over the macro's) shows when the two have drifted apart.

The settled offset is the level that OUT drifts to when the two polarities move unequal charge. The charge of each pulse is the coupling capacitance times the change of v(out) - v(ant) from just before its pulse window to the end of its slot. The pair's sum (`pair_charge_pc`), times 0.5 MHz (one pair per 2 us at 1 Mpulse/s), times the divider's Thevenin resistance gives `settled_offset_mv`. The Thevenin resistance is a quarter of the replica divider's VDD over its current, with the temperature term below applied, and the output stage's own feedback is left out. For example, 0.2 pC a pair through 2 Mohm settles at 200 mV.

Idle current is the VDD pin current plus the IBIAS pin current, averaged over a transient with the clock stopped, plus the temperature term of the divider that ngspice leaves out of res_xhigh_po (printed as `divider_term_na`). Every measurement script fails when OUT does not start within 5% of VDD/2 (or of its intended offset).

## Documents

- doc/design_review.rst: the findings of the design review, with the test or run that covers each.
- doc/timing_control.md: the timing control and its co-simulation harness.
- doc/notes/: one short note for each design failure met on the way, with its cause and fix.
