# Positive pulse width under mismatch

With 20 mismatch samples at tt the positive width ran from 149 to 311 ps and the negative width from 160 to 340 ps, while the nominal widths are 221 and 218 ps. One sample of the positive pulse falls under the 150 ps floor. A sigma of about 45 ps on a 220 ps pulse is far more than the shapers alone would give.

The pulse width is set by the starved middle stage of the delay line in tx_pulse_former, whose legs are made of minimum unit fingers (0.42/0.25 um), so their threshold mismatch is the first suspect. This has not been examined yet, and the row width_pos_mismatch stands in the pending list.
