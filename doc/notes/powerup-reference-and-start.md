# Power-up bench: reference sink, START timing and start charge

The power-up bench (benches/power_up.sp) ramps VDD, the logic supply and the reference supply from 0 to the corner's supply in 10 us, starts every node at 0 V with `uic`, and drives START from a PWL shaped as the timing control's output through a kit buffer. Three things came up while it was built.

## Reference sink below ground

The first cut ramped the 10 uA reference as an ideal PWL current source. While the supply was below the pfet threshold, the source pulled the mirror's gate to -0.91 V at 0.5 us and kept it below ground until about 7 us. No chip reference does that. The sink is now a B-source that gives up its current below 0.1 V, as a transistor sink would, and the gate stays between 0 and 0.54 V over the whole run. The start figures did not move, because BIAS_EN is low throughout and IBIAS sits at VDD once the former's input buffers work.

## START during reset

The control first loaded start high in its asynchronous reset, so on a chip START would already have been high during the ramp. That shape was run too, as a copy of the generated deck with START following the logic supply from 0 (10.7 to 15.8 us, 3.1 to 4.9 mV at the antenna, against 14.2 to 18.4 us and 6.1 to 9.5 mV for the bench as written). The control now holds start low in reset, because a transmitter held in reset would otherwise draw about 90 uA through the legs (doc/notes/ctrl-start-counter.md), and start rises at the first clock edge after the reset, as the bench drives it.

## Start charge

The charge drawn from VDD while START is high is 3.9 nC at tt (7.0 nJ), against about 1 nC (2 nJ) in the plan. Only about 0.9 nC goes into the coupling capacitor. The rest is the current through both legs in series, about VDD / 20 kohm (90 uA at tt), which flows for the whole 41 us window although OUT has arrived after about 16 us. A shorter start count, or a path that opens once OUT has arrived, would bring the charge near the plan. The delivered count of 4096 keeps more than twice the start time at every corner, and one start costs 7 nJ once per power-up, so the count was kept.

## Smaller points

- With `uic` the first row of start.txt is at 0.1 ns, not at 0. measure/start.py only needs the first row to come before the start.
- ngspice prints each control-section `meas` in SI units (`start_charge = 3.89e-09`), and signoff takes those lines as figures beside the printed `start_charge_nc`. No row uses them.
