# Flow readout: corners are scenes in this OpenROAD

The first version of flow/flow.sh stopped after a clean route with `invalid command name "sta::worst_slack_corner"`, and `report_worst_slack -corner slow` then failed with STA-0562. The OpenSTA inside this OpenROAD (26Q2) has renamed corners to scenes. `define_corners`, `read_liberty -corner` and `report_power -corner` still work, but `report_worst_slack` takes no corner at all.

The readout now calls `sta::worst_slack -max -corner NAME` and `-min`, which still accepts the old keyword, once for each corner. `report_power -highest_power_instances` fails in the same version (an unknown command inside it), so the energy is split only by the groups of the plain report.
