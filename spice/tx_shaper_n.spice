* tx_shaper_n: negative pulse shaper
.subckt tx_shaper_n VDD VSS PLS_NB HOLD GN

* hold input pair
xmh1n hold_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on HOLD
xmh1p hold_b HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum load on HOLD, L 0.18 for leakage
xmh2n clamp_g hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the clamp gate
xmh2p clamp_g hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the clamp gate

* switch and resistor
xmsw sw PLS_NB VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.18 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ narrow so its drop follows the pfet like the GP diode, which halves the skew-corner balance; L 0.18 because it sees VDD at idle
xr sw GN VSS sky130_fd_pr__res_high_po w=7.9 l=4.7 $ wide enough to centre the pair charge at tt (+0.007 pC); the negative peak then sits up to 9% above the positive at ss_cold

* speed-up capacitor
xcs GN sw sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 300 fF; sets the negative pulse's charge against the positive one

* clamp
xmcl GN clamp_g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds GN against leakage only

.ends tx_shaper_n
