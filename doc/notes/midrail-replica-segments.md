# Divider replica against a one-piece schematic

The leakage bench separates the start path's current from the divider's with a replica of the divider's upper half, built from the 20 segments of res_xhigh_po that the layout draws and given exactly the voltages across the real half. While the schematic still described each half as one resistor of l = 1300 um, the bench run on the schematic gave -0.07 nA, which cannot be a leakage. One long resistor has two heads and one length correction, while 20 segments have 40 heads and 20 corrections, so the two differ by about 0.1% of the 280 nA that the half carries.

The schematic now lists each half as the 20 segments that are drawn, in series, so the schematic and the extracted netlist give the same figure (0.006 and 0.011 nA at ff_hot). To check the bench itself, we added 1 Gohm from VDD to VSS and 1 Gohm from OUT to VSS to a copy of the deck. The start path's figure rose by 1.980 nA and the current into OUT fell by 0.988 nA, as the two resistors draw at 1.98 V and 0.99 V.
