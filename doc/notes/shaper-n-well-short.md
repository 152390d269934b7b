# tx_shaper_n: VDD shorted to VSS through the n-well

The first extraction of tx_shaper_n merged VDD, VSS and the HOLD inverter outputs into one net, and the two nfets of the inverters disappeared.

The n-well drawn for the pfet switch was the union of the switch diffusion and the bottom tap strip, grown by 0.2 um. The strip runs under the whole bottom row, so this box reached up the full 8 um of the switch over every inverter. The top row of nfets and its p-tap strip (VSS) then sat inside the well, tied to VDD.

The switch now has its own well column, only as wide as its diffusion plus 0.2 um, from the bottom strip to its top. The bottom row keeps a separate well over its strip, and the top row stays outside both. LVS matches, and the inverter nfets are 0.93 um from the nearest well edge.
