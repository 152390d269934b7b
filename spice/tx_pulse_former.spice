* tx_pulse_former: gated bias, starved delay line, NOR3 steering, switch drivers
.subckt tx_pulse_former VDD VSS IBIAS BIAS_EN FIRE POL CODE0 CODE1 PLS_P PLS_NB

* input buffers
* Every pfet in the logic is L 0.2. At L 0.15 the kit pfet leaks about 29 nA/um at ff_hot, at L 0.2 about 51 pA/um.
xmn_fire1 fire_b FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum gate for the outside logic
xmp_fire1 fire_b FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ 2x the nfet for a centred threshold
xmn_fire2 fire_i fire_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ drives line1 and both NOR3
xmp_fire2 fire_i fire_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.6048 as=0.6048 pd=4.08 ps=4.08 $ 2x the nfet
xmn_pol1 pol_b POL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum gate
xmp_pol1 pol_b POL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
xmn_pol2 pol_i pol_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ static during the pulse
xmp_pol2 pol_i pol_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
xmn_en1 en_b BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum gate
xmp_en1 en_b BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
xmn_en2 en en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ footer and pull-up gates only
xmp_en2 en en_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
* CODE0 and CODE1 get one inverter only, because the footers need the complement and a second stage would drive nothing.
xmn_c01 code0_b CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum gate
xmp_c01 code0_b CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
xmn_c11 code1_b CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum gate
xmp_c11 code1_b CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4

* gated bias
* With BIAS_EN low the diode footer opens and the weak pull-up takes IBIAS to VDD, where the chip reference sets it.
* The 50 fF route to the chip reference must come down from VDD within the 10 ns before FIRE falls. We run the diode
* wide and at low overdrive (about 0.2 V at 5 uA), so it pulls the line down with its own current, over 100 uA in the
* first volt, and its gm keeps C/gm near 1.5 ns close to the operating point. 10 ns after BIAS_EN the code 1 width is
* within 2% of the settled one at every corner. A self-timed pull-down beside the diode was tried and dropped: the line
* still settles with the diode's own C/gm after it lets go, and a timer that holds it on for the 2 ns that helps costs
* 0.03 to 0.09 pJ per symbol on en.
xmn_diode IBIAS IBIAS diode_s VSS sky130_fd_pr__nfet_01v8 w=1.26 l=1 nf=1 ad=0.4536 as=0.4536 pd=3.24 ps=3.24 $ 5 uA
xmn_diode_foot diode_s en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ long, so its drop at 5 uA is near a leg footer's
xmp_lineup IBIAS en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ weak, so the footer is open before the line nears VDD

* delay line
* The legs sit on the starve node below the line2 switch, each finger at the diode's overdrive and about 7 times its
* current. line2 must carry several times the capacitance of the starve node, so the charge it shares with that node
* is small and most of the width is set by the starve current. In the layout the wiring gives most of it, and xmn_load
* trims the width.
xmn_line1 line1 fire_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ fast edge, not starved
xmp_line1 line1 fire_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ raises the line2 switch
xmp_line2 line2 line1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72 $ only resets the node at FIRE rise
xmn_line2 line2 line1 starve VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72 $ line2 switch, starved from below
xmn_base starve IBIAS base_s VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 nf=1 ad=1.008 as=1.008 pd=6.32 ps=6.32 $ one finger, always on
xmn_base_foot base_s VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.4536 as=0.4536 pd=3.24 ps=3.24 $ always on, same drop as the other footers
xmn_leg0 starve IBIAS leg0_s VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 nf=1 ad=1.008 as=1.008 pd=6.32 ps=6.32 $ one finger
xmn_leg0_foot leg0_s code0_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.4536 as=0.4536 pd=3.24 ps=3.24 $ on while CODE0 is low
xmn_leg1_1 starve IBIAS leg1_s VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 nf=1 ad=0.504 as=1.008 pd=3.16 ps=6.32 $ two fingers on one drain, so a code step of 2 against 1
xmn_leg1_2 starve IBIAS leg1_s VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 nf=1 ad=0.504 as=1.008 pd=3.16 ps=6.32 $ each finger its own instance and mismatch draw
xmn_leg1_foot leg1_s code1_b VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.9072 as=0.9072 pd=5.76 ps=5.76 $ on while CODE1 is low
xmn_load VSS line2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.3024 as=0 pd=3.12 ps=0 $ trims code 1 on the extracted layout
xmn_line3 line_b line2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.252 as=0.252 pd=2.12 ps=2.12 $ small, to keep line2 light
xmp_line3 line_b line2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.2 nf=1 ad=0.504 as=0.504 pd=3.52 ps=3.52 $ 2x the nfet

* line_b buffer
* Each NOR3 ends its pulse where line_b crosses its own pull-down's threshold. line_b follows the starved
* node and rises slowly, so that threshold's mismatch moved PLS_P against PLS_NB by tens of ps and the pair
* charge by up to 0.1 pC. Two inverters sharpen the edge that both NOR3 gates see.
xmn_lineb1 line_bn line_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ light load on line_b
xmp_lineb1 line_bn line_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.6048 as=0.6048 pd=4.08 ps=4.08 $ 2x the nfet
xmn_lineb2 line_bb line_bn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.54 as=0.54 pd=3.72 ps=3.72 $ drives both NOR3 gate pairs
xmp_lineb2 line_bb line_bn VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=1.08 as=1.08 pd=6.72 ps=6.72 $ 2x the nfet

* positive NOR3
xmp_norp1 norp_1 pol_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.72 as=0.72 pd=4.72 ps=4.72 $ three in series, wide for a fast pulse start
xmp_norp2 norp_2 line_bb norp_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.72 as=0.72 pd=4.72 ps=4.72 $ three in series
xmp_norp3 nor_p fire_i norp_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.72 as=0.72 pd=4.72 ps=4.72 $ last to switch, so nearest the output
xmn_norp1 nor_p pol_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum
xmn_norp2 nor_p line_bb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72 $ ends the pulse; at 0.42 its threshold mismatch moved the width by 11 ps
xmn_norp3 nor_p fire_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum

* negative NOR3
xmp_norn1 norn_1 pol_i VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.72 as=0.72 pd=4.72 ps=4.72 $ as xmp_norp1
xmp_norn2 norn_2 line_bb norn_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.72 as=0.72 pd=4.72 ps=4.72 $ three in series
xmp_norn3 nor_n fire_i norn_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.72 as=0.72 pd=4.72 ps=4.72 $ last to switch, so nearest the output
xmn_norn1 nor_n pol_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum
xmn_norn2 nor_n line_bb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72 $ same as xmn_norp2
xmn_norn3 nor_n fire_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum

* PLS_P driver
* The last stages are sized to the shaper switches (nfet 4.5/0.15 on PLS_P, pfet 7/0.18 on PLS_NB). With either gate
* 30% larger or smaller the code 1 width moves by under 3 ps.
xmn_drvp1 drvp_b nor_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.432 as=0.432 pd=3.12 ps=3.12 $ its threshold against the slow NOR3 edge sets both pulse edges; at 0.64 it doubled the PLS_NB - PLS_P spread
xmp_drvp1 drvp_b nor_p VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=1.08 as=1.08 pd=6.72 ps=6.72 $ sized with xmp_drvn1 for equal widths on both outputs
xmn_drvp2 PLS_P drvp_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.432 as=0.432 pd=3.12 ps=3.12
xmp_drvp2 PLS_P drvp_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=2 ad=0.54 as=1.08 pd=3.72 ps=7.44 $ starts the positive pulse a little late, which sets PLS_NB about 4% wider than PLS_P

* PLS_NB driver
xmn_drvn1 drvn_b nor_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.432 as=0.432 pd=3.12 ps=3.12 $ same load as the positive NOR3
xmp_drvn1 drvn_b nor_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=1.08 as=1.08 pd=6.72 ps=6.72 $ same as xmp_drvp1
xmn_drvn2 drvn drvn_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72 $ ends the negative pulse
xmp_drvn2 drvn drvn_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=2 ad=0.54 as=1.08 pd=3.72 ps=7.44 $ rise as fast as the fall, otherwise PLS_NB comes out narrow
xmn_drvn3 PLS_NB drvn VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.792 as=0.792 pd=5.12 ps=5.12 $ starts the negative pulse
xmp_drvn3 PLS_NB drvn VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 nf=2 ad=1.08 as=2.16 pd=6.72 ps=13.44
.ends tx_pulse_former
