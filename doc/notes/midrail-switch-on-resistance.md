# Start switches too weak at long channel

To cure the leakage of the first cut (midrail-switch-leakage.md), the pfet switch was first tried at w = 8 um, L = 0.5 um, with the nfet left at w = 2 um, L = 0.15 um. The leakage fell below 0.1 nA, but the pfet's on-resistance rose to well over 1 kohm. With START high, the two legs then settled OUT 3.6% (ff_hot) to 6.0% (sf_low) below VDD/2, so at sf_low OUT never came within 5%, and the start took 21 to 46 us at the other corners.

The same DC sweep gave the on-resistance of each candidate at 20 mV across. A pfet of 16 um at L = 0.25 um is 280 to 425 ohm over the corners, and an nfet of 4 um at L = 0.25 um is 290 to 340 ohm, so the two switches stay within 120 ohm of each other at every corner, against legs of about 10 kohm. With these sizes the start ends within 0.6% of VDD/2 and takes 13.8 to 18.1 us over the corners (extracted).
