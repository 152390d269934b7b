* a netlist in the form that signoff writes, for the variance split
.subckt tx_pulse_former VDD VSS IBIAS BIAS_EN FIRE POL CODE0 CODE1 PLS_P PLS_NB
X0 nor_p fire_i VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.56 as=0.1512 ps=1.56 w=0.42 l=0.15
X1 PLS_NB drvn VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.4 as=0.3 ps=2.4 w=0.84 l=0.2
X2 line2 line1 starve VSS sky130_fd_pr__nfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=0.15
.ends tx_pulse_former
.subckt tx_shaper_p VDD VSS PLS_P HOLD GP
X0 GP sw VSS sky130_fd_pr__res_high_po w=2.4 l=1.2
X1 sw GP sky130_fd_pr__cap_mim_m3_1 l=18 w=18
.ends tx_shaper_p
.subckt tx_output VDD VSS GP GN OUT
X0 OUT GP VDD VDD sky130_fd_pr__pfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.2
X1 OUT GN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.3
.ends tx_output
xreference reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=4 l=1 $ bench mirror
xdut vdd 0 ibias bias_en fire pol hold code0 code1 out ustpulse_tx
