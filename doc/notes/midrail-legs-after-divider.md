# Start legs after the shorter divider

When the divider's segments went from 65 to 57 um (doc/notes/macro-settled-offset-mismatch.md), the cell lost 8 um of height, but the start column still hung 43 um legs from the pfet switch under the VDD rail. The lower leg's head came down onto the nfet switch's gate head at the VSS rail, and tx_midrail's DRC failed in both decks (poly.2, poly.9, rpm.3, licon.1b/c, npc.2). The schematic and the layout had been changed together and LVS still matched, so only a DRC run showed it. The legs are now 40 um long (w 1.41 um, about 9 kohm each), and DRC of tx_midrail and of ustpulse_tx is clean again.
