# Shaper and output stage, first cut

Each shaper switches current through a res_high_po resistor into a diode-connected device, and the output device mirrors it into OUT at four times the diode current. tx_shaper_p uses an NMOS switch on PLS_P and a PMOS diode on GP. tx_shaper_n is the complement, with a PMOS switch on PLS_NB and an NMOS diode on GN. Between symbols both switches are off and the clamps hold GP at VDD and GN at VSS, so the three blocks draw only leakage.

HOLD enters each shaper through an inverter pair. The PMOS clamp in tx_shaper_p needs the inverted level, so that shaper has a third inverter after the pair.

## Sizes

| Device | W (um) | L (um) | nf | Notes |
|---|---|---|---|---|
| Output PMOS | 120 | 0.17 | 10 | L set by ff_hot leakage |
| Output NMOS | 40 | 0.15 | 4 | |
| GP diode | 30 | 0.17 | 2 | mirror ratio 4 |
| GN diode | 10 | 0.15 | 1 | mirror ratio 4 |
| tx_shaper_p switch (nfet) | 5 | 0.15 | 1 | |
| tx_shaper_n switch (pfet) | 10 | 0.18 | 1 | |
| tx_shaper_p resistor | 2 | 2.4 | | res_high_po |
| tx_shaper_n resistor | 2 | 3.9 | | res_high_po |
| Speed-up MIM, P and N | 12.6 x 12.6, 10 x 10 | | | across the resistor |
| Clamps | 1 | 0.15 | 1 | |

The switches are narrower than a plain low-drop switch would be. Their drop then depends on the other device type, so at sf_low the fast nfet switch gives back some of what the slow PMOS diode loses, and the reverse at fs_low. Going further (2.5 um and 5 um) brought the skew corners within 9% of each other, but at ss_cold the negative main lobe fell to 105 ps and the peaks to 56 and 54 mV.

## Results

These come from a scratch testbench built like the top level. PLS_P, PLS_NB and HOLD are driven from PWL sources through kit inverter pairs (last stage nfet 2 um and pfet 4 um), with a 280 ps pulse and HOLD low from 10 ns before to 10 ns after each pulse. The load is the 1 nF coupling capacitor, 50 ohm, and 100 nH with 21 ohm. Schematic, no mismatch. Energy is VDD times the supply charge of the three blocks over the 50 ns slot, less idle current, less VDD x dQ / 2 for the coupling capacitor.

| Corner | Peak + (mV) | Peak - (mV) | Balance (%) | Width + / - (ps) | Fit + / - | Output peak + / - (mA) | Energy + / - (pJ) |
|---|---|---|---|---|---|---|---|
| tt | 150.3 | 150.7 | 0.3 | 220 / 208 | 0.974 / 0.967 | 3.10 / 3.08 | 1.58 / 1.16 |
| ss_cold | 87.3 | 97.4 | 11.6 | 201 / 156 | 0.977 / 0.984 | 1.84 / 2.03 | 0.93 / 0.63 |
| sf_low | 90.4 | 103.9 | 14.9 | 228 / 161 | 0.976 / 0.983 | 1.93 / 2.17 | 1.04 / 0.67 |
| fs_low | 120.9 | 108.3 | 11.6 | 194 / 206 | 0.980 / 0.971 | 2.54 / 2.22 | 1.13 / 0.81 |
| ff_hot | 217.0 | 209.2 | 3.7 | 233 / 234 | 0.975 / 0.958 | 4.47 / 4.25 | 2.46 / 1.81 |

Idle current of the three blocks at ff_hot is 11.7 nA (output stage 7.7, tx_shaper_p 2.4, tx_shaper_n 1.7), taken from the transient before the first symbol. OUT starts within 1.4% of VDD/2 at every corner.

## Open points

- Balance at sf_low and fs_low is about 15% and 12%, against a budget of 8% at each.
- The negative main lobe at ss_cold is 156 ps, close to the 150 ps floor.
- The main lobe at tt is about 215 ps, narrower than the 300 ps aimed for.
- Saturation of the output devices at mid-rail was judged from the gate levels (|VGS| of 1.16 V on the PMOS and 0.95 V on the NMOS at ss_cold), not from the device operating point.
