# Input ports of the former reached from the macro

Each input of tx_pulse_former (FIRE, POL, BIAS_EN, CODE0, CODE1) is a short met2 segment on the middle channel over its inverter's gate stub, and the met3 riser of that inverter's output sat 0.26 um east of the stub. A via stack from met4 down to the port needs a met3 pad of at least 0.45 um, which met the riser. The riser of each input inverter is now moved east (0.5 um, 0.38 um for code1_b, whose lower track would otherwise come within 0.3 um of IBIAS's), and the macro lands a 0.45 um pad on each port 0.33 um clear of the riser, extending the port's met2 west where the pin is narrower than the pad. The former's LVS and its own rows were rerun on the moved risers.
