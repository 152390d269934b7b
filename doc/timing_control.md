# Timing control and its co-simulation harness

ustpulse_ctrl (rtl/ustpulse_ctrl.sv) turns every accepted bit into one symbol of five cycles of the 100 MHz clock. After each reset it first raises start for START_CYCLES cycles, so that the macro's start path can take OUT to mid-rail, and takes no bit meanwhile. A bit is taken at a rising edge where bit_valid and bit_ready are both high, and that edge is the start of the symbol. From there a three-bit cycle counter runs from 0 to 4 while busy is high. Each output register is loaded from the next state of the counter, so every output, bit_ready included, comes straight from a flip-flop and no output has a combinational path from an input.

## Ports

| Port | Direction | Reset value | Idle value | Function |
|---|---|---|---|---|
| clk | in | | | 100 MHz clock, may be stopped while busy is low |
| rst_n | in | | | active-low reset, asynchronous assert |
| bit_valid | in | | | a bit is offered |
| bit_data | in | | | the bit (1 gives a positive pulse) |
| bit_ready | out | 0 | 1 | a bit can be taken at the next edge |
| busy | out | 1 | 0 | the start or a symbol is running |
| fire | out | 0 | 0 | the pulse is formed at its falling edge |
| pol | out | 0 | the last bit | pulse polarity, high for a positive pulse |
| bias_en | out | 0 | 0 | delay-line bias enable |
| hold | out | 1 | 1 | shaper clamps engaged |
| start | out | 0 | 0 | drives the macro's START pin, which charges the coupling capacitor to mid-rail; high for START_CYCLES cycles from the first edge after the reset |

| Parameter | Default | Meaning |
|---|---|---|
| START_CYCLES | 4096 | clock cycles of start after the reset (41 us at 100 MHz); 0 leaves the start out |

## One symbol

The table gives the outputs during each cycle of a symbol, counted from the accepting edge.

| Cycle | Time (ns) | fire | bias_en | hold | busy | bit_ready |
|---|---|---|---|---|---|---|
| 0 | 0 to 10 | 1 | 1 | 0 | 1 | 0 |
| 1 | 10 to 20 | 0 | 1 | 0 | 1 | 0 |
| 2, 3 | 20 to 40 | 0 | 0 | 1 | 1 | 0 |
| 4 | 40 to 50 | 0 | 0 | 1 | 1 | 1 |

pol is loaded only at an accepting edge and holds through the symbol and through idle. Because bit_ready is high in cycle 4, a source that keeps bit_valid high gets one symbol every 50 ns with no gap. If no bit is taken at the 50 ns edge, busy falls at that edge and the outputs are already at their idle values.

The clock may only be stopped while busy is low. Stopped in cycle 0 or 1 it would leave the bias on, which is why busy is a register of its own rather than a decode of the counter. A counter value of 5 or 6 (never reached in normal operation) ends the symbol at the next edge.

## Start after reset

The 1 nF coupling capacitor is charged to mid-rail through the macro's start path, which is on while START is high. The reset holds start low, busy high and bit_ready low, and clears start_done and start_count, a counter of $clog2(START_CYCLES) bits (12 for the default). start stays low in reset because a transmitter held in reset, for example with the radio off, would otherwise draw about 90 uA through the two start legs for as long as the reset lasts. At the first edge after the release start rises. start_count adds start on every edge, and start falls, and start_done rises, at the edge that finds start_count at START_CYCLES - 1, so start is high for exactly START_CYCLES cycles. busy falls and bit_ready rises at that same edge, so a source that holds bit_valid high gets its first symbol one cycle later, at the 4098th edge after the release with the default count, about 41 us later.

During the start the symbol counter is parked at 7, so fire and bias_en stay low and hold stays high while busy is high, and the sequencer needs no further state. start_count stops when start falls (at 0 for the default, which wraps) and draws only clock power from then on. Because busy is high from the reset through the start, a system that stops the clock only while busy is low cannot stop it before OUT has arrived. A reset during the start takes start low at once and begins the count again from the next release.

## Co-simulation harness

benches/tx_source.sv wraps the controller with a bit source for ngspice. It offers the pattern 32'hB5C3_1E6A MSB first with bit_valid high while bits remain, and moves to the next bit only on an accepted one. Its ports are `clk rst_n fire pol bias_en hold busy start`, and d_cosim maps the two inputs and six outputs in that order. The harness builds the controller with START_CYCLES = 4, because the benches start OUT at mid-rail and 41 us of 100 MHz clock would make the link run about 25 times longer. The start therefore rises at the edge of 25 ns and ends at the edge of 65 ns, and the first bit is taken at 75 ns (link.sp's `first`).

With the define BURST=N the harness sends only the first N bits and then stops the controller's clock. The gate is the usual latch and AND, with the enable latched while clk is low. The enable drops when all N bits are sent and busy is low, so the last edge the controller sees is the one at which busy falls. After that fire and bias_en stay low and hold stays high.

The two builds are made from the project root:

```
iverilog -g2012 -o build/tx_source.vvp rtl/ustpulse_ctrl.sv benches/tx_source.sv
iverilog -g2012 -DBURST=4 -o build/tx_burst.vvp rtl/ustpulse_ctrl.sv benches/tx_source.sv
```

## Using it in a deck

The model card names the compiled file with its extension. Without `.vvp` Icarus cannot open it.

```
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/tx_source.vvp"] delay=1p
actl [clk_d rst_d] [fire_d pol_d bias_d hold_d busy_d start_d] ctl
```

ivlng.so, ivlng.vpi and libvvp.so are found in /usr/local/lib/ngspice without a lib_args entry. The d_cosim output delay and the adc_bridge delays default to 1 ns, so we set them to 1 ps. The dac_bridge outputs take out_high from the logic supply and 100 ps edges, and each one drives a sky130_fd_sc_hd__buf_2 on its own logic supply source.

The rst_n source must start high and fall after about 1 ns, and it must stay low until the clock has had a full low phase. d_cosim passes only changes of a digital input to Icarus, and it starts with every input recorded as 0. A reset that is low from time zero is therefore never delivered, as the note on the reset at time zero describes. Note also that each dac_bridge sits at 0 V at the operating point, so hold reads low until the reset reaches the controller (about 1 ns into the run). START is low at the operating point for the same reason, so OUT begins where the divider holds it, and the start path is on from 25 ns to 65 ns. The antenna moves by a few millivolts when START rises and falls (power-up bench: at most 10.1 mV over the whole start), well below the 37.5 mV of a bit and before the first slot.

## Logic bench

benches/logic_tb.sv drives ustpulse_ctrl into the real-number model (rtl/ustpulse_model.sv, typical defaults, code 1) and checks both the control's outputs and the pulses at the antenna. `make logic` or `bash benches/logic.sh` compiles it with Icarus and runs it, and it is the command bench `logic` of signoff/ustpulse.toml. It prints `failures` (row logic_bench) and `unknown_outputs` (row logic_reset), both held at 0. The bits come from `$random` with a fixed seed, and a run takes about two seconds, most of it in the 18 starts of 4096 cycles.

The stimulus runs in phases:

| Phase | What is sent |
|---|---|
| reset | reset from time zero, before any clock edge, held over two edges and released at a falling clock edge |
| start | a second reset a third of the way through the start, then the whole start of 4096 cycles |
| gaps | 150 bits, half of them after a gap of 1 to 12 cycles with bit_valid low |
| back-to-back | 64 bits with bit_valid held high |
| clock stops | 16 bursts of 1 to 4 bits, each followed by a clock stop of 2 to 31 cycles, requested during the last symbol or after it |
| reset in a symbol | 16 bits, each cut by a reset 1.25 to 8.75 ns or 14.25 to 48.75 ns after its accepting edge, then a few bits more |
| final | a reset while idle, a clock stop requested during the start, then 32 bits back-to-back |

The bench stops the clock with the same latch and AND as the co-simulation harness, and the gate closes only once busy is low. Every check that fails adds one to `failures`:

| Check | When |
|---|---|
| start, fire, bias_en, hold, busy, bit_ready and pol equal a reference sequencer built from the start and the table of one symbol | every falling clock edge |
| start stays high for exactly 4096 edges after the reset is released (the bench's own constant, so that a wrong default is caught) | every falling edge of start |
| bias_en low and hold high whenever busy is low | 1 ps after any of the three changes |
| back-to-back bits are accepted exactly 50 ns apart | every accepting edge |
| each accepted bit gives exactly one pulse of its polarity at ANT, between its fire edge (10 ns) and the clamps' return (20 ns) | every pulse, and every falling clock edge for a missing one |
| no pulse without an accepted bit | every pulse |
| a suppressed clock edge finds busy low and the outputs as they were when the clock stopped | every stopped edge |
| the outputs wait for the start right after a reset (start low, busy high, bit_ready low), and are idle after the start and after the clock restarts | each reset, start and restart |
| every bit offered was accepted, the clock was stopped at least once, and one start ended for each release of the reset that the run did not cut | end of the run |

Bits offered during the start are held with bit_valid high until bit_ready rises, and the reference sequencer takes none of them before that. A pulse is an excursion of ANT beyond 37.5 mV, the link bench's threshold. A bit whose symbol a reset cuts before its fire edge may give its pulse or not, so it is not required. The reset offsets keep clear of 9 to 14 ns, where that would be ambiguous, and stay a quarter of a nanosecond off every clock edge.

### Reset test

The same run counts, in `unknown_outputs`, every output that is X or Z (and ANT or OUT if not a number). The outputs are sampled in the middle of each clock phase from time zero on, and 1 ps after each assertion of rst_n, including the one at time zero before the clock has run. Because the reset is asynchronous the outputs must be known without any clock edge.

### Results

From `signoff sim signoff/ustpulse.toml logic --out build/logic` on this revision:

| Figure | Value |
|---|---|
| bits_accepted | 333 |
| pulses | 325 (8 bits were cut by a reset before their fire edge) |
| resets_in_symbol | 16 |
| stopped_edges | 292 |
| starts | 18 |
| start_cycles | 4096 |
| failures | 0 |
| unknown_outputs | 0 |

The planted fault tests/faults/hold_early.patch restores hold at the edge where fire falls, one cycle early, so the model sees the clamps engaged at the fire edge and sends nothing. The bench gives `failures = 651` with it (every symbol's cycle 1 and every missing pulse), and signoff's fault check reports it caught by logic_bench. We also tried by hand a busy that falls after cycle 0, with bias_en still high, which the bench catches with 1475 failures, and a pol left out of the reset, which gives 13 unknown outputs. On the start, a default of 4095 or 4097 cycles gives 237 and 194 failures, and start set high by the reset, as the first version had it, gives 271.

## Stock flow

flow/flow.sh runs the stock OpenROAD flow of $FLOW_HOME on ustpulse_ctrl for sky130hd with flow/config.mk and flow/ustpulse_ctrl.sdc, in a working folder of its own under build/ (build/flow, or the bench's run folder under signoff). `make flow` runs it, and it is the command bench `flow`. Nothing of the flow is copied into the repository. It stops at the stock `finish` target, because the flow's `make lvs` fails on sky130hd as installed and signoff does not need it.

| Setting | Value |
|---|---|
| clock | 10 ns (100 MHz) |
| input and output delay | 2 ns, rst_n included |
| input drive, output load | sky130_fd_sc_hd__buf_2, 10 fF |
| derate | 5%, late paths 1.05 and early paths 0.95 |
| CORNERS | slow (ss_n40C_1v60), fast (ff_n40C_1v95) |
| HOLD_SLACK_MARGIN | 0.1 ns |
| die | 60 x 60 um, fixed |

The slow and fast libraries are the kit's slowest and fastest sky130_fd_sc_hd views around the specification's ss_cold and ff_hot corners. Against ss_100C_1v60 and ff_100C_1v95 they gave 0.27 ns less setup slack and 0.015 ns less hold slack. The die is fixed rather than set by utilisation so that the met4 and met5 straps of the stock power grid (27 um pitch) land on it.

After routing, the script reads 6_final.odb and 6_final.spef in OpenROAD with the two corners and the typical library, and prints:

| Figure | Meaning | Value |
|---|---|---|
| route_violations | detailed-route violations plus antenna violations | 0 |
| slack_slow_ns | worst of setup and hold slack at slow, with the derate | 0.929 (hold; setup 4.465) |
| slack_fast_ns | the same at fast | 0.285 (hold; setup 7.280) |
| control_power_uw | total power at 100 MHz, typical library | 189.86 |
| control_energy_pj | that power over one symbol of 50 ns | 9.493 |

These come from the flow bench of the sign-off run of this revision (`signoff run signoff/ustpulse.toml`). The routed block holds 23 flip-flops, 12 of them the start counter, with 10 half adders for its incrementer, in 1055 um2 of cells at 44% utilisation. Its clock tree has 3 clock buffers and 9 delay buffers for hold. The setup path at slow runs from the start counter through its incrementer and the terminal count into start_next, and from there to the D inputs of the other registers.

### Energy per symbol

The energy comes from `report_power` at the typical library (tt, 25 C, 1.8 V) on the routed netlist with its extracted parasitics, for back-to-back symbols at 20 Msymbol/s with random bits. We set the activity on each register's output from the table of one symbol, in toggles per clock cycle, and let OpenSTA carry it through the gates:

| Register | Toggles per symbol | Activity | Duty |
|---|---|---|---|
| fire, bit_ready | 2 | 0.4 | 0.2 |
| bias_en | 2 | 0.4 | 0.4 |
| hold | 2 | 0.4 | 0.6 |
| busy | 0 | 0 | 1 |
| pol | 0.5 | 0.1 | 0.5 |
| cycle[0] | 4 | 0.8 | 0.4 |
| cycle[1], cycle[2] | 2 | 0.4 | 0.4, 0.2 |
| start, start_count | 0 | 0 | 0 |
| start_done | 0 | 0 | 1 |

bit_data toggles on half the bits (activity 0.1), bit_valid and rst_n stay high. The start has ended, so its registers hold still, start and start_count at 0 and start_done at 1. This is the busiest case, so the figure is an upper bound for any data rate. Of the 189.9 uW the flip-flops take 105.0 uW, the gates and port buffers 27.2 uW and the clock tree 58.0 uW, which gives 9.49 pJ per symbol. That is the control's own energy, apart from the macro's 3.18 pJ (positive) and 2.98 pJ (negative) per pulse. Before the start was added it was 5.84 pJ. The 14 start registers never change after the start, but their clock pins are driven on every edge, and the clock tree grows with them. A clock gate on the counter was tried and saved less than a tenth, because the tree then balanced the gated branch with delay buffers on the main clock (doc/notes/ctrl-start-counter.md). With the clock stopped the control draws only leakage.

The kit buffers between the logic and the macro's pins are reported apart, from the energy bench at tt, where vlogic feeds only the macro's seven sky130_fd_sc_hd__buf_2 (the leaf-by-leaf copy has a supply of its own). Over a pulse's 50 ns slot, less their idle draw, the seven buffers (START's among them, extracted from the kit's layout) take 0.259 pJ (positive symbol) and 0.254 pJ (negative symbol), printed as buffer_energy_pos_pj and buffer_energy_neg_pj. Each logic input reaches the former over about 60 um of met4 in the drawn macro, which doubled this figure. In a chip these buffers are the control's output drivers, so their energy goes with the control's figure, not the macro's.
