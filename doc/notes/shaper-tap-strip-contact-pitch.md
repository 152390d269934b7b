# Shaper tap strips: contacts 0.335 um apart

The first GDS of tx_shaper_p failed licon.2 and mcon.2 in both tap strips (KLayout and Magic). Neighbouring contacts were 0.165 um apart instead of 0.17 um.

The contacts of a strip are spread evenly from its centre, and each centre is rounded to the 0.005 um grid on its own. When a strip's length is an odd number of 0.005 um steps, the first centre falls half a grid step off, and the rounding goes up for some contacts and down for others, so that some neighbours end up 0.335 um apart. The strip ends followed the device edges, which gave such lengths.

We now round each strip end outward to 0.01 um (`outward` in layout/devices.py). The contact pitch is then exactly 0.34 um for licon and 0.36 um for mcon. Any other caller of the contact helpers can meet the same error on a box of odd length.

The same run also showed the top tap strip 0.2 um from the switch's implant (nsdm.1 and psdm.1 need 0.38 um) and the n-well 0.25 um from the switch diffusion in tx_shaper_p (diff/tap.9 needs 0.34 um). The first inverter moved 0.4 um further from the switch.
