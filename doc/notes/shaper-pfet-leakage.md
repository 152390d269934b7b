# Shaper and output PMOS leakage at ff_hot

The first cut used L = 0.15 um on every pfet. At ff_hot (1.98 V, 70 C) with HOLD high, the three blocks drew about 550 nA at idle. The shaper_n switch (16 um) took 396 nA and the output PMOS (80 um) took 109 nA. The PMOS leakage also pulled OUT to 1.19 times VDD/2 through the divider, which fails the 5% start check.

A pfet of L = 0.15 um leaks about 2.3 nA/um at ff_hot with 0.99 V across it. At L = 0.17 um this falls to 68 pA/um and at L = 0.18 um to 11 pA/um, while the drive at |VGS| = 1.1 V only drops from 29 to 18.5 and 15.3 uA/um at tt. These figures come from a DC sweep of 10 um devices at each corner.

We moved the output PMOS and its diode to L = 0.17 um and widened them to 120 um and 30 um. Every other pfet that sees the full supply at idle (the shaper_n switch and the HOLD inverters) went to L = 0.18 um. The three blocks now leak 11.7 nA at ff_hot, and OUT starts at 1.014 times VDD/2.
