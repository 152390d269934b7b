# OUT start check turned a planted fault into a crash

The first run of the planted fault pls_nb_uninverted did not count as caught. With the negative switch on between symbols, GN sits high, the output NMOS pulls OUT to about 0 V, and the idle measurement stopped with an error because OUT did not start within 5% of VDD/2. The sign-off tool counts an error as no catch, so the fault looked harmless.

The fix is in the measurement scripts. Each one now prints out_start_error_pct (the distance of OUT from its intended start, as a share of VDD/2) and, when it is over 5%, prints none of its other figures and measures nothing. Every bench has a row holding out_start_error_pct to 5%, and the other rows of that bench fail for want of a value. The fault is aimed at the idle bench's row, idle_out_start.
