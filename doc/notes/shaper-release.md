# Shapers: the self-timed release

Each shaper now pulls its gate node to its own rail shortly after its own input pulse ends. In tx_shaper_p, delay_a rises through a long pfet (gate on VSS) after PLS_P falls, an inverter restores the edge as delay_b, and window rises through a second long pfet after delay_b falls. Two pfets in series from VDD to GP, gated by window and delay_b, conduct while both are low. tx_shaper_n is the complement, with long nfets on VDD and two nfets in series to VSS. The HOLD clamps are unchanged. With the schematic shapers at code 1, the release starts 480 to 1040 ps after the end of PLS_P and 530 to 960 ps after the end of PLS_NB over the five corners. The antenna lobe falls below 5% of its peak 210 to 440 ps after the end of PLS.

## Failures on the way

A NAND of delay_a and a starved copy of it gave no release at ss_cold and sf_low in tx_shaper_n. The gate and the starved stage switched on the same slow delay_a edge, so the window closed before the gate output rose. The window is now started from the restored delay_b edge, and the logic gate was replaced by the series release pair, which also saves the gate's output node.

The first drawing of tx_shaper_p failed psdm.1 at both delay stages. The pfet switch and its long pfet are separate diffusions 0.4 um apart, and their own implants left a 0.15 um gap. One implant box now covers both.

Halving the tx_shaper_p switch (2.25 um) to keep its drop at the new current took the positive peak at ss_cold from 94 to 61 mV and the width to 184 ps, because the switch then discharged the MIM too slowly. The switch stays at 4.5 um.

## Mirror ratio 6

The release was first sized together with a tx_output whose mirrors both had ratio 6 on 5 um fingers, which halves the diode current that each shaper pays for. With the shapers resized for it (positive resistor w 1.4 um and MIM 8 x 8 um, negative resistor w 3 um and MIM 8 x 8 um), the pulse bench on the extracted leaves met the tail rows but missed others that are binding:

| Figure | Worst | Target |
|---|---|---|
| Pair charge at tt | +0.125 pC | within 0.02 pC |
| Settled offset | 480 mV (ff_hot, code 3) | 75 mV |
| Peak balance | 30.3% (fs_low, code 3) | 8% at sf_low and fs_low, 20% everywhere |
| Positive peak at code 0 | 69.4 mV (ss_cold) | 75 mV |

The positive pulse grew faster than the negative one with supply and process, so its peak was 0.87 times the negative one at ss_cold and 1.21 times at ff_hot. About 30 sets of switch, resistor and MIM sizes were run and none held the tt pair charge and the ss_cold and ff_hot balance together. The energy at tt was 3.06 and 2.84 pJ, because the release now recharges each gate from the shaper's own supply, so the ratio saved less than its diode current suggests. tx_output therefore went back to ratios 3 and 5, and the shapers to their resistors and MIM capacitors of before, with the release kept. With the former of the landed revision, the pulse bench then gives balances of 1.0 to 5.9% and tails of at most 0.011 pC at the five corners, and the pair charge runs from -0.093 pC (ff_hot) to +0.012 pC (sf_low).
