* replica divider on a supply of its own, and the kit's sheet resistance at this corner,
* for the temperature term that ngspice leaves out of res_xhigh_po
vreplica replica_source 0 {vdd}
vsense_replica replica_source replica_vdd 0
xreplica replica_vdd 0 0 replica_out tx_midrail
vsheet sheet 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
rsheet sheet 0 1meg
