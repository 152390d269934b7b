* tx_shaper_n: negative pulse shaper
.subckt tx_shaper_n VDD VSS PLS_NB HOLD GN

* hold input pair
xmh1n hold_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum load on HOLD
xmh1p hold_b HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ minimum load on HOLD, L 0.18 for leakage
xmh2n clamp_g hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ drives the clamp gate
xmh2p clamp_g hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ drives the clamp gate

* switch and resistor
xmsw sw PLS_NB VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.18 nf=1 ad=2.52 as=2.52 pd=14.72 ps=14.72 $ narrow so its drop follows the pfet like the GP diode, which halves the skew-corner balance; L 0.18 because it sees VDD at idle
xr sw GN VSS sky130_fd_pr__res_high_po w=6.5 l=4.7 $ centres the pair charge of the drawn macro over the mismatch samples; at 5.2 um the fs_low balance reached 10%

* speed-up capacitor
xcs GN sw sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 300 fF; sets the negative pulse's charge against the positive one

* release delay, the complement of tx_shaper_p's, with long nfets on VDD
xmd1p delay_a PLS_NB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ fast rise at the pulse start
xmd1n delay_a_s PLS_NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ on the rail side
xmd1l delay_a VDD delay_a_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ sets the release delay
xmd2p delay_b delay_a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ minimum
xmd2n delay_b delay_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum
xmw1p window delay_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ fast rise within the shortest pulse
xmw1n window_s delay_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ on the rail side
xmw1l window VDD window_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ sets the release length

* release
xmrw release_s window VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.54 as=0.54 pd=3.72 ps=3.72 $ ends the release as window falls
xmrd GN delay_b release_s VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.54 as=0.54 pd=3.72 ps=3.72 $ starts the release as delay_b rises

* clamp
xmcl GN clamp_g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72 $ holds GN against leakage only

.ends tx_shaper_n
