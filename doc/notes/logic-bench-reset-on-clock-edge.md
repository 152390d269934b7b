# Logic bench: reset on a clock edge

The first run of the logic bench gave one failure at 19560 ns. The control showed busy high and pol 1 just after a reset inside a symbol, while the bench's reference sequencer had gone idle with pol 0.

The reset offsets were drawn on a 0.5 ns grid from the accepting edge, so some of them (20, 30 and 40 ns) fell exactly on a rising clock edge. The control's register block and the reference then both woke in the same time step, one on the clock and one on the reset, and the order in which Icarus ran them decided the outcome. Nothing was wrong in the control, because a real reset that close to an edge breaks the flip-flops' recovery time anyway.

We moved the grid by a quarter of a nanosecond (offsets 1.25 to 8.75 ns and 14.25 to 48.75 ns), so a reset never arrives with a clock edge, and the run has been clean since.
