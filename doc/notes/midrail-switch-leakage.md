# Start switch leakage at ff_hot

The first cut of the start path had its pfet switch at w = 4 um, L = 0.15 um. With START low, the leakage bench (benches/tx_midrail_leakage.sp, schematic) gave 9.04 nA drawn from VDD by the start path at ff_hot, against a row of 5 nA. The same current flowed into OUT and lifted it 1.6% above VDD/2.

A DC sweep of the switch candidates at each corner (gate off, 0.99 V across) shows where it comes from. The kit's pfet at L = 0.15 um leaks 9.5 nA for 4 um at ff_hot, and 19 and 36 nA for 8 and 16 um. At L = 0.25 um it leaks about 2 pA for 16 um, and the nfet switch stays below 0.1 nA at every length tried.

Both switches now use L = 0.25 um (pfet 16 um in two fingers, nfet 4 um). The extracted block draws 0.011 nA from VDD through the start path at ff_hot, and OUT sits within 0.03% of VDD/2 with START low at every corner.
