# Start counter of the timing control

The first start counter was loaded with START_CYCLES - 1 at reset and counted down to 0. It passed the logic bench, but the stock flow gave a setup slack at slow of 2.05 ns, against 5.66 ns before the start was added. Yosys had taken the zero test from the borrow of the decrement, so start_next came out of a ripple through eleven half adders and then fed the D input of every register. The all-ones reset value also put 18 of the 22 flip-flops on the larger set flip-flop (dfstp).

The counter is now cleared by the reset and counts up, with start added as the carry-in, and start falls when the count equals START_CYCLES - 1. The terminal count is a plain AND of the bits, off the carry chain. With that the setup slack at slow is 4.28 ns, and only six flip-flops are set at reset (start, busy, hold and the parked symbol counter). The hold slacks moved by less than 0.04 ns (0.949 ns slow, 0.291 ns fast).

## start during reset

The first cut loaded start high in the asynchronous reset. A chip that holds the transmitter in reset, for example with the radio off, would then keep both start legs on and draw about 90 uA through them for as long as the reset lasts, against an idle row of 500 nA. start is now low in reset and rises at the first clock edge after it, with busy high and bit_ready low from the reset on. A start_done register tells the wait for that first edge from the end of the start. The logic bench checks the reset state (start low, busy high) and the 4096 cycles from the first edge, and counts only starts that end on their own count.

## Energy per symbol

The control's energy per symbol in the flow's power report went from 5.84 pJ to 9.49 pJ. The 14 start registers never change after the start, but their clock pins are driven on every edge, and the clock tree grows with them. A latch-based clock gate on start_count, enabled by start, was tried: the stock flow closed with no violations, but its clock tree synthesis balanced the gated branch with two delay buffers on the main clock, and the report gave 8.66 pJ, so the gate saved less than a tenth. The plain counter was kept. The figure is the control's own and is reported apart from the macro's energy rows.

To keep the planted fault tests/faults/hold_early.patch applicable, the lines it patches and their context were left as they were. During the start the symbol counter is parked at 7, so the fire, bias_en and hold decodes need no change, and the patch now applies with an offset of 23 lines. With it the logic bench still gives 651 failures.
