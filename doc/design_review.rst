Design review
=============

The plan of ustpulse was reviewed before any circuit existed, by hand calculation against the kit's model files. The table keeps each finding with its failing case, its severity, the fix that went into the design and the test or run of this project that covers it. Findings 1 to 9 come from the first review of the plan. Finding 10 comes from a second reading of the plan and the specification, which ran no simulation. Findings 11 to 17 come from a review of the first cut's netlists and waveforms (the pulse, pulse_offset and energy benches at the five corners, schematic) and of the work planned next, by hand calculation with the kit's files. Findings 18 to 22 come from runs of the revision with every leaf drawn (leaves extracted), and findings 24 to 26 from a reading of the work planned after it, by hand calculation. Findings 21, 23 and 27 belong to later steps and are not yet in this table.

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
     - idle bench with the clock stopped right after the last bit of a burst (idle_current_after_burst); logic bench assertion that bias_en is low and hold high whenever busy is low, and its clock stops (logic_bench)
   * - 6
     - The 1 nF coupling capacitor and the 2 Mohm divider restore OUT over 2 ms while each pulse moves about 1 pC, so unbalanced data moves OUT off mid-rail, and a failed operating point would start a bench with OUT near 0 V.
     - high
     - The pulse bench also runs with OUT started 0.15 V above and below mid-rail. Every bench fails when OUT does not start within 5% of VDD/2 (or of its intended offset). The datasheet states the accepted imbalance and the settling time. The model carries the divider's RC.
     - pulse_offset_up and pulse_offset_down benches at every corner (offset rows); OUT start check in every measurement script; the model's OUT wander (tests/test_model.py)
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
   * - 11
     - Equal peaks did not carry equal charge. The first cut's positive pulse moved 1.00 pC into the coupling capacitor at tt and the negative 0.80 pC, because the PMOS diode recharges GP more slowly than the NMOS diode discharges GN. A balanced pair then left +0.10 to +0.35 pC, so at 1 Mpulse/s OUT settled 0.06 to 0.14 V above mid-rail, where the L 0.15/0.17 um output pair's drain conductance pushed the balance at sf_low to about 21%.
     - high
     - The pair charge is budgeted with the peaks. The PMOS mirror runs at ratio 3 (L 0.2 um) and the NMOS mirror at ratio 5 (L 0.3 um), so that the PMOS diode returns less of its charge through OUT, and the resistors and MIM capacitors are set for equal peaks and equal charge. The two lengths cut the output pair's drain conductance to about half (PMOS) and a third (NMOS) of the first cut's. Under mismatch the two NOR3 gates of the pulse former ended their pulses at different points of the slow line_b edge, so line_b is now buffered and both gates take the sharp edge.
     - pulse bench: ``settled_offset`` at every corner and ``settled_offset_mismatch`` over 20 samples at tt (pair charge printed as ``pair_charge_pc``); pulse_offset benches (offset rows on peak and balance)
   * - 12
     - The energy rows came from the energy bench's own wiring of the five leaves, so a wiring slip in ustpulse_tx would not move them.
     - medium
     - The energy rows are measured through the VDD and IBIAS pins of a ustpulse_tx instance. The per-block split is a second, independent copy in the same deck, and the two totals are compared.
     - energy bench at tt (energy_pos, energy_neg, average_power on the top level; ``energy_split_difference`` holds the two totals within 2%)
   * - 13
     - A longer output PMOS adds gate capacitance on GP, which weakens the MIM's kick, costs the positive peak at ss_cold and raises the positive pulse's charge and energy.
     - high
     - The PMOS goes from L 0.17 to 0.2 um only, its mirror ratio drops from 4 to 3 and its MIM capacitor grows to 18 x 18 um, and the charge, the ss_cold peak and the energy are re-measured together on the extracted leaves.
     - pulse bench at ss_cold (peak_pos), ``settled_offset``, energy rows
   * - 14
     - A settled-offset bound of 150 mV would use the whole range that the offset rows verify, with nothing left for the random wander of OUT (about 28 mV sigma at 1 Mpulse/s), a running data imbalance or device mismatch.
     - medium
     - The settled offset is held to 75 mV at every corner and over 20 mismatch samples at tt. The datasheet states the highest sustained pulse rate at which it holds.
     - ``settled_offset`` and ``settled_offset_mismatch``; doc/datasheet.md (coupling charge)
   * - 15
     - A diode in a shaper leaf cannot be interdigitated with the output device it mirrors in tx_output, because each leaf is drawn and compared with its own schematic and the top level is not drawn. The first cut's PMOS fingers also had no common unit.
     - medium
     - The diode-connected loads move into tx_output, whose ports are unchanged. Each mirror is one array of 6 um fingers (PMOS 10 diode and 30 output fingers, NMOS 2 and 10), with the diode fingers spread among the output fingers and dummies at both ends. The shaper benches load each shaper with tx_output.
     - LVS of tx_output, tx_shaper_p and tx_shaper_n; pulse bench
   * - 16
     - A model refitted at each corner from the same netlist as the 8-symbol run moves with any static circuit slip, so a planted fault of that kind never fails the model rows.
     - medium
     - The model's planted fault has memory from one symbol to the next (a clamp that never clamps), and the 8-symbol pattern has neighbours of the same polarity.
     - model bench under the planted fault shaper_clamp_unstrapped (model_width)
   * - 17
     - The link bench's logic supply feeds only the kit buffers between the co-simulated control and the macro, about a tenth of the control's own energy per symbol.
     - medium
     - The control's energy per symbol comes from the flow's power report at 100 MHz with its activity stated, and the buffers are reported apart.
     - flow bench (control_energy_pj, 5.84 pJ per symbol at typical, in doc/timing_control.md); energy bench at tt for the buffers (buffer_energy_pos_pj, buffer_energy_neg_pj)
   * - 18
     - After the shaper switch opens, only the diode recharges GP (GN), so the output device conducts until HOLD returns about 8 ns later (85 uA 1 ns after the positive pulse at tt). The tail carried 0.138 pC of the positive pulse and 0.097 pC of the negative one, and the pair's net charge rested on subthreshold current and on the HOLD edge.
     - high
     - Each shaper releases its own gate node: a delay of about 0.5 to 1 ns from the end of its own input pulse, built from a starved inverter and a restoring inverter, then two devices in series pull GP to VDD (GN to VSS) for a window set by a second starved inverter. The HOLD clamps stay for leakage. The pair charge was recentred afterwards.
     - ``tail_charge_pos_pc`` and ``tail_charge_neg_pc`` (at most 0.02 pC at every corner, pulse bench); planted fault ``release_unconnected``
   * - 19
     - The settled offset under mismatch was held at tt alone. The pair charge had a sigma of 0.035 pC, and 20 samples at sf_low and fs_low settled at up to 116 mV against 75 mV.
     - high
     - The pair charge's variance was split by device group (doc/notes/pair-charge-variance-split.md). The two NOR3 gates with their drivers carried most of it, so their devices and the line_bb buffer that drives them were doubled, and the pair was recentred with the PLS_P driver and the negative shaper's resistor.
     - ``settled_offset_mismatch``, ``settled_offset_mismatch_sf_low``, ``settled_offset_mismatch_fs_low``, ``peak_balance_mismatch_sf_low``, ``peak_balance_mismatch_fs_low``; stretch row ``settled_offset_3sigma``
   * - 20
     - The former's own row missed at the crossing ss, 1.62 V, 70 C (PLS_NB 455.1 ps against 450), had 3 ps to spare at ss_cold, and the crossings record said every row was met although it ran only the pulse and idle benches.
     - medium
     - ``make crossings`` runs every leaf's own bench as well, and doc/crossings.md records every figure, misses included. The 5% margin is a project row of the former's configuration. It is not met yet, and doc/notes/former-width-margin.md records the attempts.
     - ``pls_p_width_margin``, ``pls_nb_width_margin`` (tx_pulse_former configuration); doc/crossings.md
   * - 21
     - After power-up OUT needed 6 to 7.5 ms to reach mid-rail through the divider, and until then the pulses missed: with OUT at 11 mV the negative peak was 10.7 mV, and with OUT at 0.35 V the balance was 41% (tt). No spurious pulse appeared during the ramp.
     - medium
     - tx_midrail has a start path: while START is high, two switched res_high_po legs of about 10 kohm take OUT to VDD/2 with a time constant near 5 us. The timing control raises start at the first clock edge after reset for 4096 cycles, with busy high and nothing fired. The switches are at L 0.25 for leakage.
     - ``start_time_us`` and ``start_antenna_excursion`` (power-up bench of the whole extracted macro, every corner); ``start_leakage_na`` at ff_hot and ``start_time_us`` of the tx_midrail configuration; the idle rows with START low
   * - 22
     - The NMOS mirror's single diode pair sat at position 2 of 6 in tx_output. The schematics gave 0.29 um2 of junction area per um of width where the drawing has 0.36, and one driver's finger count differed from the layout.
     - low
     - The NMOS mirror is 24 fingers of 3 um with its two diode pairs at positions 3 and 8 of 12, so their centroid is the array's. Every schematic device carries the drawn junction areas and finger count, checked against Magic's extraction.
     - LVS of every leaf; pulse bench
   * - 23
     - A start of 4096 cycles after reset adds 41 us of 100 MHz clock to every bench that runs the control, about 25 times the link's run time.
     - high
     - The start count is the parameter ``START_CYCLES``, 4096 as delivered. The link and idle_burst benches build the control with 4 cycles (benches/tx_source.sv says so), the power-up bench drives START from a source shaped as the control's output with a 10 ns step, and the logic bench checks the delivered count.
     - logic bench (``start_cycles`` = 4096, ``logic_bench``); CI wall time
   * - 24
     - With the release in place, the planted model fault of clamps left unstrapped no longer leaves memory from one symbol to the next, so the model rows would not catch it. A release left unconnected is a static slip that a refitted model cannot see.
     - high
     - The model fault now leaves both the release and the clamp straps off in the shared shaper plan, so each gate node creeps back on its diode alone between symbols. The release slip has a fault of its own, caught by the tail rows.
     - model bench under ``shaper_clamp_unstrapped`` (``model_width``); ``release_unconnected`` (``tail_charge_pos_pc``)
   * - 25
     - A three-sigma settled-offset row was out of reach as planned. Without the tails about 0.032 pC of sigma was left, the width difference between the polarities dominated, larger mirror ratios would raise the mirror's share, and the release moved the nominal pair charge by -0.04 pC.
     - high
     - The variance split came first, the main-lobe contributors in the pulse former were sized before any ratio was raised, and the pair was recentred after the release. The mirror ratios stayed at 3 and 5, because ratio 6 broke the balance rows (doc/notes/shaper-release.md). Every-sample rows hold at tt, sf_low and fs_low, and the three-sigma row is printed as a stretch row.
     - ``settled_offset_mismatch`` rows; ``settled_offset_3sigma`` (stretch); datasheet figures of the pair charge's mean and sigma
   * - 26
     - The 2 pJ budget left out what the first step adds: the IBIAS line sits at VDD at idle, so chip wiring on it swings about 0.75 V each symbol, and the release's delay and pull were not priced.
     - medium
     - Every bench carries 50 fF of wiring on IBIAS, so the energy rows pay for its swing, and the energy bench prints the release's cost inside each shaper's share. The attempts at 2 pJ are recorded in doc/notes/stretch-energy.md.
     - ``energy_pos``, ``energy_neg`` and the stretch rows ``energy_pos_low``, ``energy_neg_low`` (energy bench at tt)
