# Timing control and its co-simulation harness

ustpulse_ctrl (rtl/ustpulse_ctrl.sv) turns every accepted bit into one symbol of five cycles of the 100 MHz clock. A bit is taken at a rising edge where bit_valid and bit_ready are both high, and that edge is the start of the symbol. From there a three-bit cycle counter runs from 0 to 4 while busy is high. Each output register is loaded from the next state of the counter, so every output, bit_ready included, comes straight from a flip-flop and no output has a combinational path from an input.

## Ports

| Port | Direction | Reset and idle value | Function |
|---|---|---|---|
| clk | in | | 100 MHz clock, may be stopped while busy is low |
| rst_n | in | | active-low reset, asynchronous assert |
| bit_valid | in | | a bit is offered |
| bit_data | in | | the bit (1 gives a positive pulse) |
| bit_ready | out | 1 | a bit can be taken at the next edge |
| busy | out | 0 | a symbol is running |
| fire | out | 0 | the pulse is formed at its falling edge |
| pol | out | 0, then the last bit | pulse polarity, high for a positive pulse |
| bias_en | out | 0 | delay-line bias enable |
| hold | out | 1 | shaper clamps engaged |

## One symbol

The table gives the outputs during each cycle of a symbol, counted from the accepting edge.

| Cycle | Time (ns) | fire | bias_en | hold | busy | bit_ready |
|---|---|---|---|---|---|---|
| 0 | 0 to 10 | 1 | 1 | 0 | 1 | 0 |
| 1 | 10 to 20 | 0 | 1 | 0 | 1 | 0 |
| 2, 3 | 20 to 40 | 0 | 0 | 1 | 1 | 0 |
| 4 | 40 to 50 | 0 | 0 | 1 | 1 | 1 |

pol is loaded only at an accepting edge and holds through the symbol and through idle. Because bit_ready is high in cycle 4, a source that keeps bit_valid high gets one symbol every 50 ns with no gap. If no bit is taken at the 50 ns edge, busy falls at that edge and the outputs are already at their idle values.

The clock may only be stopped while busy is low. Stopped in cycle 0 or 1 it would leave the bias on, which is why busy is a register of its own rather than a decode of the counter. A counter value above 4 (never reached in normal operation) ends the symbol at the next edge.

## Co-simulation harness

benches/tx_source.sv wraps the controller with a bit source for ngspice. It offers the pattern 32'hB5C3_1E6A MSB first with bit_valid high while bits remain, and moves to the next bit only on an accepted one. Its ports are `clk rst_n fire pol bias_en hold busy`, and d_cosim maps the two inputs and five outputs in that order.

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
actl [clk_d rst_d] [fire_d pol_d bias_d hold_d busy_d] ctl
```

ivlng.so, ivlng.vpi and libvvp.so are found in /usr/local/lib/ngspice without a lib_args entry. The d_cosim output delay and the adc_bridge delays default to 1 ns, so we set them to 1 ps. The dac_bridge outputs take out_high from the logic supply and 100 ps edges, and each one drives a sky130_fd_sc_hd__buf_2 on its own logic supply source.

The rst_n source must start high and fall after about 1 ns, and it must stay low until the clock has had a full low phase. d_cosim passes only changes of a digital input to Icarus, and it starts with every input recorded as 0. A reset that is low from time zero is therefore never delivered, as the note on the reset at time zero describes. Note also that each dac_bridge sits at 0 V at the operating point, so hold reads low until the reset reaches the controller (about 1 ns into the run).
