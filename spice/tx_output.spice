* tx_output: shaper diodes and push-pull common-source output stage
.subckt tx_output VDD VSS GP GN OUT

* positive mirror, one finger width of 6 um, drains shared by finger pairs
xmdp GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.2 nf=10 ad=10.8 as=10.8 pd=63.6 ps=63.6 $ ratio 3, so the diode returns less of the GP charge through OUT
xmp OUT GP VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=0.2 nf=30 ad=32.4 as=32.4 pd=190.8 ps=190.8 $ L 0.2 halves the drain conductance of L 0.17 for a 90 mV higher threshold

* negative mirror, one finger width of 3 um, so that two diode pairs sit symmetric about the array's centre
xmdn GN GN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=4 ad=2.16 as=2.16 pd=13.44 ps=13.44 $ ratio 5, sets the negative pulse's tail charge against the positive one
xmn OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.3 nf=20 ad=10.8 as=10.8 pd=67.2 ps=67.2 $ L 0.3 for a third of the drain conductance of L 0.15

.ends tx_output
