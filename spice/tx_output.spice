* tx_output: shaper diodes and push-pull common-source output stage
.subckt tx_output VDD VSS GP GN OUT

* positive mirror, one finger width of 12 um
xmdp GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.2 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74 $ ratio 3, so the diode returns less of the GP charge through OUT
xmp OUT GP VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=0.2 nf=15 ad=27.84 as=27.84 pd=196.6 ps=196.6 $ L 0.2 halves the drain conductance of L 0.17 for a 90 mV higher threshold

* negative mirror, one finger width of 6 um
xmdn GN GN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ ratio 6, GN tail charge matched to the GP side
xmn OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.3 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 $ L 0.3 for a third of the drain conductance of L 0.15

.ends tx_output
