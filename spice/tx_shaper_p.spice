* tx_shaper_p: positive pulse shaper
.subckt tx_shaper_p VDD VSS PLS_P HOLD GP

* hold input pair
xmh1n hold_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on HOLD
xmh1p hold_b HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum load on HOLD, L 0.18 for leakage
xmh2n hold_buf hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one small gate
xmh2p hold_buf hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one small gate

* clamp driver
xmh3n clamp_g hold_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverts HOLD for the PMOS clamp
xmh3p clamp_g hold_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverts HOLD for the PMOS clamp

* switch and resistor
xmsw sw PLS_P VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ narrow on purpose, its drop tracks the nfet and offsets part of the pfet skew
xr sw GP VSS sky130_fd_pr__res_high_po w=2.4 l=1.2 $ about 1.1 mA into the diode at tt, 3.3 mA out at ratio 3; the head is 40% of its 330 ohm

* The MIM capacitor across the resistor kicks GP down when the switch closes.
* Without it GP spends most of the pulse slewing from VDD to the diode threshold at ss_cold.
xcs sw GP sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ about 650 fF against the 450 fF of mirror gates and wiring on GP

* clamp
xmcl GP clamp_g VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds GP against leakage only

.ends tx_shaper_p
