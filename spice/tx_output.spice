* tx_output: shaper diodes and push-pull common-source output stage
.subckt tx_output VDD VSS GP GN OUT

* positive mirror, one finger width of 5 um for both mirrors, drains shared by finger pairs
xmdp GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.2 nf=6 ad=5.4 as=5.4 pd=32.16 ps=32.16 $ ratio 6 halves the diode current that the shaper pays for
xmp OUT GP VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=0.2 nf=36 ad=32.4 as=32.4 pd=192.96 ps=192.96 $ L 0.2 halves the drain conductance of L 0.17 for a 90 mV higher threshold

* negative mirror
xmdn GN GN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.8 as=1.8 pd=10.72 ps=10.72 $ ratio 6, not higher, because the diode's area sets most of the negative pulse's mismatch
xmn OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.3 nf=12 ad=10.8 as=10.8 pd=64.32 ps=64.32 $ L 0.3 for a third of the drain conductance of L 0.15

.ends tx_output
