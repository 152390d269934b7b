* tx_midrail: output bias divider
.subckt tx_midrail VDD VSS OUT
* 4 Mohm each side, 8 Mohm end to end; w = 0.69 um keeps the body clear of the narrow-width crowding term
xrtop VDD OUT VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1300 $ 1300/0.69 squares at 2 kohm/sq
xrbot OUT VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1300 $ matched to xrtop so OUT sits at VDD/2
.ends tx_midrail
