Design review
=============

The plan of ustpulse was reviewed before any circuit existed, by hand calculation against the kit's model files. The table keeps each finding with its failing case, its severity, the fix that went into the design and the test or run of this project that covers it. Findings 1 to 9 come from the first review of the plan. Finding 10 comes from a second reading of the plan and the specification, which ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The negative shaper's switch is a PMOS. Driven by the active-high NOR pulse it conducts between symbols, so VDD drives the shaper resistor into the clamp (0.3 to 1.8 mA idle) and a negative bit comes out as a positive notch.
     - high
     - The pulse former inverts the negative pulse in its driver. tx_shaper_n takes PLS_NB, high at idle, and tx_shaper_p keeps an NMOS switch on PLS_P, low at idle.
     - idle bench at every corner (idle_current), pulse bench (peak_neg), link bench (tx_pattern), and the planted fault ``pls_nb_uninverted``
   * - 2
     - A 2 mA typical output misses 75 mV at ss_cold, sf_low and fs_low, because the shaper current loses 25 to 40% of its headroom at 1.62 V and the shunt takes about 8% of the charge by the peak.
     - high
     - The output stage is sized for at least 1.7 mA at the weakest polarity of the weakest corner (about 2.7 mA at tt), with GP and GN settled within the input pulse at ss_cold.
     - pulse bench at every corner (peak_pos, peak_neg)
   * - 3
     - The two polarities use opposite device types, so sf_low and fs_low pull the peaks apart by more than a typical centring can absorb within 20%.
     - high
     - A balance budget of 8% at each skewed corner, met with more resistor headroom and longer mirror devices, and the typical ratio centred between the skewed corners.
     - pulse bench at sf_low and fs_low (peak_balance), 20 mismatch samples at tt (peak_balance_mismatch)
   * - 4
     - The energy budget left out the diode-limited tail, a second bias leg and the bias line's swing, and a diode held on a line at VDD draws about 170 uA. The total reached 4.0 to 4.4 pJ.
     - high
     - Only the width-setting edge is starved, from one NMOS bias line. The diode is disconnected before the line is driven to VDD. The energy bench prints energy by block.
     - energy bench at tt (energy_pos, energy_neg, average_power), idle bench (idle_current)
   * - 5
     - A clock stopped in cycle 0 or 1 of a symbol freezes bias_en high and hold low, so the macro draws the 10 uA bias.
     - high
     - ustpulse_ctrl has a registered busy output. The clock may be stopped only while busy is low.
     - idle bench with the clock stopped right after the last bit of a burst (idle_current_after_burst); logic bench assertion (logic_bench, pending)
   * - 6
     - The 1 nF coupling capacitor and the 2 Mohm divider restore OUT over 2 ms while each pulse moves about 1 pC, so unbalanced data moves OUT off mid-rail, and a failed operating point would start a bench with OUT near 0 V.
     - high
     - The pulse bench also runs with OUT started 0.15 V above and below mid-rail. Every bench fails when OUT does not start within 5% of VDD/2 (or of its intended offset). The datasheet states the accepted imbalance and the settling time. The model carries the divider's RC.
     - pulse_offset_up and pulse_offset_down benches at every corner (offset rows); OUT start check in every measurement script
   * - 7
     - ngspice drops the temperature coefficient of res_xhigh_po, so the ff_hot idle figure reads about 32 nA low.
     - medium
     - The idle measurement adds the divider's temperature term from the kit's formula, on a replica divider, and prints it as its own figure.
     - idle bench at ff_hot (idle_current, divider_term_na)
   * - 8
     - A link script that checks only the sign counts a 5 mV blip, a pulse that barely forms or a double pulse as a correct bit.
     - medium
     - A bit counts only when the largest excursion in its slot has the expected sign and at least 37.5 mV, and no other excursion in the slot exceeds a third of it.
     - link measurement tests (missing, 10 mV, double and opposite pulse), link bench (tx_pattern)
   * - 9
     - With a 1 ps print step and no maximum step each link run takes about 1.8 million points and CI runs to 45 to 60 minutes.
     - medium
     - Every transient has a print step of 10 ps or more and an explicit maximum step, and every run uses one thread.
     - CI wall time printed by ``.ci/run``
   * - 10
     - Idle current counted only the VDD pin. A bias path from IBIAS to VSS that never opens would sink the 10 uA reference at idle and still pass the idle, energy and average-power rows.
     - high
     - BIAS_EN low opens the path from IBIAS to VSS inside the pulse former. Idle current is the VDD pin current plus the IBIAS pin current, and that sum enters the idle, energy and average-power figures.
     - idle and idle_burst benches (ibias_na printed beside supply_na), energy bench
