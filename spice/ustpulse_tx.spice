* ustpulse_tx: transmitter macro top level
.subckt ustpulse_tx VDD VSS IBIAS BIAS_EN FIRE POL HOLD CODE0 CODE1 OUT START
xformer VDD VSS IBIAS BIAS_EN FIRE POL CODE0 CODE1 pls_p pls_nb tx_pulse_former
xshaper_p VDD VSS pls_p HOLD gp tx_shaper_p
xshaper_n VDD VSS pls_nb HOLD gn tx_shaper_n
xoutput VDD VSS gp gn OUT tx_output
xmidrail VDD VSS START OUT tx_midrail

.ends ustpulse_tx
