* tx_pulse_former: gated bias, starved delay line, NOR3 steering, switch drivers
.subckt tx_pulse_former VDD VSS IBIAS BIAS_EN FIRE POL CODE0 CODE1 PLS_P PLS_NB

* input buffers
xmn_fire1 fire_b FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate for the outside logic
xmp_fire1 fire_b FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet for a centred threshold
xmn_fire2 fire_i fire_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the line input and both NOR3
xmp_fire2 fire_i fire_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the nfet
xmn_pol1 pol_b POL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate
xmp_pol1 pol_b POL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet
xmn_pol2 pol_i pol_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static during the pulse
xmp_pol2 pol_i pol_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet
xmn_en1 en_b BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate
xmp_en1 en_b BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet
xmn_en2 en en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the bias switches
xmp_en2 en en_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet
xmn_c01 code0_b CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate
xmp_c01 code0_b CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet
xmn_c02 code0_i code0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin
xmp_c02 code0_i code0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet
xmn_c11 code1_b CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate
xmp_c11 code1_b CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet
xmn_c12 code1_i code1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin
xmp_c12 code1_i code1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet

* gated bias
xmn_ibsw IBIAS en diode VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drop at 10 uA and ss_cold, low leakage at L 0.25
xmp_ibsw IBIAS en_b diode VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls IBIAS down from VDD at turn-on
xmn_diode diode diode VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ two unit fingers of 0.42 um, 10 uA at about 0.79 V (gmid.csv, L 0.25)
xmn_linesw diode en vbn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ finishes the settling near the bias
xmp_linesw diode en_b vbn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the first swing down from VDD, opens first at BIAS_EN fall
xmp_lineup vbn en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the line switch opens before the line reaches VDD
cw_vbn vbn VSS 5f $ estimated wire load

* code legs
xmn_tg0 vbn code0_b vbn0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass for VBN below 1 V
xmp_tg0 vbn code0_i vbn0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the pass on at ss_cold
xmn_off0 vbn0 code0_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the deselected leg off
xmn_tg1 vbn code1_b vbn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass for VBN below 1 V
xmp_tg1 vbn code1_i vbn1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the pass on at ss_cold
xmn_off1 vbn1 code1_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the deselected leg off

* delay line
xmn_line1 line1 fire_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast edge, not starved
xmp_line1 line1 fire_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ raises the starved stage input
xmn_line2 line2 line1 starve VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in inverter_delay.csv
xmp_line2 line2 line1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast edge, not starved
xmn_base starve vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ four unit fingers, always on
xmn_leg0 starve vbn0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ two unit fingers, on while CODE0 is low
xmn_leg1 starve vbn1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ four unit fingers, on while CODE1 is low
xmn_line3 line_b line2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives both NOR3
xmp_line3 line_b line2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the nfet
cw_line2 line2 VSS 2f $ estimated wire load
cw_starve starve VSS 1f $ estimated wire load

* positive NOR3
xmp_norp1 norp_1 pol_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
xmp_norp2 norp_2 line_b norp_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
xmp_norp3 nor_p fire_i norp_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ last to switch, so nearest the output
xmn_norp1 nor_p pol_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmn_norp2 nor_p line_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ends the pulse
xmn_norp3 nor_p fire_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* negative NOR3
xmp_norn1 norn_1 pol_i VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
xmp_norn2 norn_2 line_b norn_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
xmp_norn3 nor_n fire_i norn_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ last to switch, so nearest the output
xmn_norn1 nor_n pol_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmn_norn2 nor_n line_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ends the pulse
xmn_norn3 nor_n fire_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* PLS_P driver
xmn_drvp1 drvp_b nor_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ light load on the NOR3
xmp_drvp1 drvp_b nor_p VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2x the nfet
xmn_drvp2 PLS_P drvp_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 fF switch gate
xmp_drvp2 PLS_P drvp_b VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ 15 fF switch gate

* PLS_NB driver
xmn_drvn1 drvn_b nor_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same load as the positive NOR3
xmp_drvn1 drvn_b nor_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2x the nfet
xmn_drvn2 drvn drvn_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fanout of three
xmp_drvn2 drvn drvn_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.2 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 2x the nfet
xmn_drvn3 PLS_NB drvn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 35 fF switch gate
xmp_drvn3 PLS_NB drvn VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 35 fF switch gate
.ends tx_pulse_former
