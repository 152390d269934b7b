* tx_output: push-pull common-source output stage
.subckt tx_output VDD VSS GP GN OUT

* output pair
xmp OUT GP VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.17 nf=10 ad=17.4 as=20.88 pd=122.9 ps=147.48 $ 4x the GP diode, 3.1 mA at tt; L 0.17 keeps ff_hot leakage near 8 nA
xmn OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 4x the GN diode, 77 uA/um at VGS 0.97 V (gmid.csv)

.ends tx_output
