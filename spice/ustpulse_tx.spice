* ustpulse_tx: transmitter macro top level
.subckt ustpulse_tx VDD VSS IBIAS BIAS_EN FIRE POL HOLD CODE0 CODE1 OUT
xformer VDD VSS IBIAS BIAS_EN FIRE POL CODE0 CODE1 pls_p pls_nb tx_pulse_former
xshaper_p VDD VSS pls_p HOLD gp tx_shaper_p
xshaper_n VDD VSS pls_nb HOLD gn tx_shaper_n
xoutput VDD VSS gp gn OUT tx_output
xmidrail VDD VSS OUT tx_midrail

* estimated wire loads between blocks
cw_pls_p pls_p VSS 4f $ former to positive shaper, about 40 um of metal 1
cw_pls_nb pls_nb VSS 4f $ former to negative shaper, about 40 um of metal 1
cw_gp gp VSS 6f $ shaper to output gate, wide strap over the output fingers
cw_gn gn VSS 6f $ shaper to output gate, wide strap over the output fingers
cw_out OUT VSS 15f $ drain strap and the route to the pad
.ends ustpulse_tx
