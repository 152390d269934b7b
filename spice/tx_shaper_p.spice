* tx_shaper_p: positive pulse shaper
.subckt tx_shaper_p VDD VSS PLS_P HOLD GP

* hold input pair
xmh1n hold_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum load on HOLD
xmh1p hold_b HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ minimum load on HOLD, L 0.18 for leakage
xmh2n hold_buf hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ drives one small gate
xmh2p hold_buf hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ drives one small gate

* clamp driver
xmh3n clamp_g hold_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ inverts HOLD for the PMOS clamp
xmh3p clamp_g hold_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ inverts HOLD for the PMOS clamp

* switch and resistor
xmsw sw PLS_P VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.62 as=1.62 pd=9.72 ps=9.72 $ narrow on purpose, its drop tracks the nfet and offsets part of the pfet skew
xr sw GP VSS sky130_fd_pr__res_high_po w=2.4 l=1.2 $ about 1.1 mA into the diode at tt, 3.3 mA out at ratio 3; the head is 40% of its 330 ohm

* The MIM capacitor across the resistor kicks GP down when the switch closes.
* Without it GP spends most of the pulse slewing from VDD to the diode threshold at ss_cold.
xcs sw GP sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ about 650 fF against the 450 fF of mirror gates and wiring on GP

* release delay
* The release comes from PLS_P alone, so it follows the end of every pulse whatever the width code.
* delay_a rises slowly through a long pfet after PLS_P falls and delay_b restores its edge; window rises
* slowly through a second long pfet after delay_b falls. The release is on while delay_b and window are both
* low. Both long pfets have their gates on VSS, so they put no load on PLS_P and switch no charge.
* We chose this over a latch set by the delayed edge and reset by HOLD: the window needs no HOLD path,
* and once released GP has nothing left to pull it down before HOLD returns the clamp.
xmd1n delay_a PLS_P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ fast fall at the pulse start
xmd1p delay_a_s PLS_P VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ on the rail side, so its node does not dump on delay_a
xmd1l delay_a VSS delay_a_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.6 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ sets the release delay
xmd2n delay_b delay_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ minimum
xmd2p delay_b delay_a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4 $ minimum
xmw1n window delay_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ fast fall within the shortest pulse
xmw1p window_s delay_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ on the rail side
xmw1l window VSS window_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ sets the release length

* release
* Two pfets in series take GP to VDD while delay_b and window are both low, so no gate sits between the
* delay and the pull. Both are off or see no voltage at idle, so the pair adds no static current.
xmrw release_s window VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.8 as=1.8 pd=10.72 ps=10.72 $ ends the release as window rises
xmrd GP delay_b release_s VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.8 as=1.8 pd=10.72 ps=10.72 $ starts the release as delay_b falls

* clamp
xmcl GP clamp_g VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72 $ holds GP against leakage only

.ends tx_shaper_p
