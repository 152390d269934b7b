* supplies, chip reference and antenna network of the macro benches

* macro supply through its sense source
vsupply vdd_source 0 {vdd}
vsense_vdd vdd_source vdd 0

* logic supply of the input buffers
vlogic vlogic 0 {vdd}

* chip reference through a kit pfet mirror into IBIAS, over 50 fF of wiring (a route of about 250 um)
.param reference_current=10u
vreference reference_supply 0 {vdd}
ireference reference_gate 0 {reference_current}
xreference reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror ibias_source reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ibias ibias_source ibias 0
cwire_ibias ibias 0 50f

* 1 nF coupling capacitor, 50 ohm antenna, 100 nH shunt of Q 30 at 1 GHz
vsense_couple out couple_top 0
ccouple couple_top ant 1n
rantenna ant 0 50
lshunt ant shunt 100n
rshunt shunt 0 21

* The divider's res_xhigh_po segments can throw the first Newton steps of the operating point far enough
* that the kit's body expression overflows and ngspice prints an error (some mismatch samples, fs_low), so
* the operating point goes to gmin stepping at once.
.options noopiter
