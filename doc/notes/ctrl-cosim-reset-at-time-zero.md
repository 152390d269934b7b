# Co-simulation reset lost at time zero

In the first co-simulation deck, rst_n came from a PWL that was low from time zero until 22 ns. The event dump (eprvcd) showed hold at 0 until the first clock edge at 5 ns, and the controller only reached its idle values at that edge. The reset had never been applied.

The cause is in d_cosim's Icarus interface. It forwards a digital input only when the value changes, and it starts with every input recorded as 0. A level that is already 0 at time zero is never written, so rst_n stayed undriven inside the controller. The first clock edge then happened to decode to the idle values from unknown inputs, which hid the fault.

The fix is in the deck. rst_n now starts high and falls at 1 ns, which gives a real falling edge, and the asynchronous reset puts the idle values out at about 1.08 ns. The reset is held until 22 ns, which also covers the first low phase of the clock that the harness's clock-gate latch needs.
