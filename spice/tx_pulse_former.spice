* tx_pulse_former: gated bias, starved delay line, NOR3 steering, switch drivers
.subckt tx_pulse_former VDD VSS IBIAS BIAS_EN FIRE POL CODE0 CODE1 PLS_P PLS_NB

* input buffers
* Every pfet in the logic is L 0.2. At L 0.15 the kit pfet leaks about 29 nA/um at ff_hot, at L 0.2 about 51 pA/um.
xmn_fire1 fire_b FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum gate for the outside logic
xmp_fire1 fire_b FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ 2x the nfet for a centred threshold
xmn_fire2 fire_i fire_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.6048 as=0.6048 pd=4.08 ps=4.08 $ drives the line input and both NOR3, whose gates are doubled for matching
xmp_fire2 fire_i fire_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.2 nf=1 ad=1.2096 as=1.2096 pd=7.44 ps=7.44 $ 2x the nfet
xmn_pol1 pol_b POL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum gate
xmp_pol1 pol_b POL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ 2x the nfet
xmn_pol2 pol_i pol_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ static during the pulse
xmp_pol2 pol_i pol_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ 2x the nfet
xmn_en1 en_b BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum gate
xmp_en1 en_b BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ 2x the nfet
xmn_en2 en en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ light load, footer and pull-up gates
xmp_en2 en en_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ 2x the nfet
* CODE0 and CODE1 get one inverter only, because the footers need the complement and a second stage would drive nothing.
xmn_c01 code0_b CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum gate
xmp_c01 code0_b CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ 2x the nfet
xmn_c11 code1_b CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum gate
xmp_c11 code1_b CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ 2x the nfet

* gated bias
* With BIAS_EN low the diode footer opens and the weak pull-up takes IBIAS to VDD, where the chip reference sets it.
* The diode is one long finger, so the mirror runs at a high overdrive (about 0.45 V at tt): a low gm/I keeps the
* current mismatch down, and the short legs keep the gate on the bias line small, so it settles soon after BIAS_EN.
xmn_diode IBIAS IBIAS diode_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ 10 uA
xmn_diode_foot diode_s en VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ same drop as a leg footer
xmp_lineup IBIAS en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ weak, so the footer is open before the line nears VDD

* delay line
* The legs sit on the starve node below the line2 switch. Their fingers are short (L 0.27 against the diode's 1), which
* gives a large current per 0.55 um finger from little gate area: four legs at L 1 put so much gate on IBIAS that the
* width was 10% narrow with FIRE 2 ns after BIAS_EN. L went from 0.5 to 0.27 when the NOR3 gates were doubled and their
* heavier line_bb edge widened the pulse. line2 must carry several times the capacitance of the starve node, so the
* charge it shares with that node is small and most of the width is set by the starve current. In the layout the
* wiring gives most of it, and xmn_load trims the width.
xmn_line1 line1 fire_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ fast edge, not starved
xmp_line1 line1 fire_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ raises the line2 switch
xmp_line2 line2 line1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72 $ only resets the node at FIRE rise
xmn_line2 line2 line1 starve VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72 $ line2 switch, starved from below
xmn_base starve IBIAS base_s VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.27 nf=1 ad=0.198 as=0.198 pd=1.82 ps=1.82 $ one finger, always on
xmn_base_foot base_s VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ always on, matches the diode footer drop
xmn_leg0 starve IBIAS leg0_s VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.27 nf=1 ad=0.198 as=0.198 pd=1.82 ps=1.82 $ one finger
xmn_leg0_foot leg0_s code0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ on while CODE0 is low
xmn_leg1_1 starve IBIAS leg1_s VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.27 nf=1 ad=0.099 as=0.198 pd=0.91 ps=1.82 $ two fingers on one drain, so a code step of 2 against 1
xmn_leg1_2 starve IBIAS leg1_s VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.27 nf=1 ad=0.099 as=0.198 pd=0.91 ps=1.82 $ unit finger
xmn_leg1_foot leg1_s code1_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.6048 as=0.6048 pd=4.08 ps=4.08 $ on while CODE1 is low
xmn_load VSS line2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.3024 as=0 pd=3.12 ps=0 $ fine trim of code 1 on the extracted layout
xmn_line3 line_b line2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72 $ drives both NOR3
xmp_line3 line_b line2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.72 as=0.72 pd=4.72 ps=4.72 $ 2x the nfet

* line_b buffer
* Each NOR3 ends its pulse where line_b crosses its own pull-down's threshold. line_b follows the starved
* node and rises slowly, so that threshold's mismatch moved PLS_P against PLS_NB by tens of ps and the pair
* charge by up to 0.1 pC. Two inverters sharpen the edge that both NOR3 gates see.
xmn_lineb1 line_bn line_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.6048 as=0.6048 pd=4.08 ps=4.08 $ light load on line_b
xmp_lineb1 line_bn line_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.2 nf=1 ad=1.2096 as=1.2096 pd=7.44 ps=7.44 $ 2x the nfet
xmn_lineb2 line_bb line_bn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.54 as=1.08 pd=3.72 ps=7.44 $ drives both NOR3 gate pairs
xmp_lineb2 line_bb line_bn VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 nf=2 ad=1.08 as=2.16 pd=6.72 ps=13.44 $ 2x the nfet

* positive NOR3
xmp_norp1 norp_1 pol_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=2 ad=0.72 as=1.44 pd=4.72 ps=9.44 $ three in series, two fingers each, wide for a fast pulse start and for matching
xmp_norp2 norp_2 line_bb norp_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=2 ad=0.72 as=1.44 pd=4.72 ps=9.44 $ three in series
xmp_norp3 nor_p fire_i norp_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=2 ad=0.72 as=1.44 pd=4.72 ps=9.44 $ last to switch, so nearest the output
xmn_norp1 nor_p pol_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ twice the minimum for matching
xmn_norp2 nor_p line_bb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.72 as=0.72 pd=4.72 ps=4.72 $ ends the pulse; its threshold mismatch moves the width, so it is large
xmn_norp3 nor_p fire_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ twice the minimum for matching

* negative NOR3
xmp_norn1 norn_1 pol_i VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=2 ad=0.72 as=1.44 pd=4.72 ps=9.44 $ three in series, two fingers each, wide for a fast pulse start and for matching
xmp_norn2 norn_2 line_bb norn_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=2 ad=0.72 as=1.44 pd=4.72 ps=9.44 $ three in series
xmp_norn3 nor_n fire_i norn_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=2 ad=0.72 as=1.44 pd=4.72 ps=9.44 $ last to switch, so nearest the output
xmn_norn1 nor_n pol_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ twice the minimum for matching
xmn_norn2 nor_n line_bb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.72 as=0.72 pd=4.72 ps=4.72 $ ends the pulse; its threshold mismatch moves the width, so it is large
xmn_norn3 nor_n fire_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ twice the minimum for matching

* PLS_P driver
xmn_drvp1 drvp_b nor_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.92 l=0.15 nf=2 ad=0.3456 as=0.6912 pd=2.64 ps=5.28 $ slower PLS_P start, which trims PLS_P against PLS_NB and centres the pair charge
xmp_drvp1 drvp_b nor_p VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 nf=2 ad=1.08 as=2.16 pd=6.72 ps=13.44 $ sized with xmp_drvn1 for equal widths on both outputs
xmn_drvp2 PLS_P drvp_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.72 as=0.72 pd=4.72 ps=4.72 $ fall under 60 ps into 15 fF
xmp_drvp2 PLS_P drvp_b VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 nf=2 ad=1.26 as=2.52 pd=7.72 ps=15.44 $ rise under 60 ps into 15 fF

* PLS_NB driver
xmn_drvn1 drvn_b nor_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.432 as=0.864 pd=3.12 ps=6.24 $ same load as the positive NOR3
xmp_drvn1 drvn_b nor_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 nf=2 ad=1.08 as=2.16 pd=6.72 ps=13.44 $ same as xmp_drvp1
xmn_drvn2 drvn drvn_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.72 as=1.44 pd=4.72 ps=9.44 $ with xmn_drvp1 sets PLS_NB against PLS_P; narrower widens PLS_NB
xmp_drvn2 drvn drvn_b VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=4 ad=2.16 as=3.24 pd=13.44 ps=20.16 $ rise as fast as the fall, otherwise PLS_NB comes out 20% narrow
xmn_drvn3 PLS_NB drvn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.72 as=1.44 pd=4.72 ps=9.44 $ fall under 60 ps into 35 fF
xmp_drvn3 PLS_NB drvn VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.2 nf=4 ad=2.52 as=3.78 pd=15.44 ps=23.16 $ rise under 60 ps into 35 fF
.ends tx_pulse_former
