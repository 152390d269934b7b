# OUT settles far from mid-rail under alternating data

The first run of the settled offset gave 208 mV at tt on the schematic, against 75 mV. The positive pulse leaves 1.00 pC on the coupling capacitor and the negative one -0.80 pC, so every pair adds 0.20 pC. At 1 Mpulse/s the divider must return 0.1 uA, and through its Thevenin resistance of 2.04 Mohm that takes about 0.2 V at OUT. With mismatch the pair charge runs from 0.11 to 0.36 pC over 20 samples at tt (117 to 363 mV), and at ff_hot the nominal figure is 277 mV.

The peaks are within 1% of each other at tt, so the balance row does not see this. Most of the difference is there 3 ns after the pulse window opens (0.91 against 0.76 pC), and the slow tail that follows adds 0.09 pC on the positive side against 0.03 pC on the negative one. The fix belongs in the shapers and the output stage, which must move equal charge in both directions. Until then the two rows stand in the pending list.
