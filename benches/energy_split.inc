* second copy of the macro for the energy by block: the leaves of ustpulse_tx, each on its own supply sense,
* with its own buffers, reference mirror and antenna network, driven by the same stimulus sources

* keep the body equal to ustpulse_tx, with one supply pin per leaf
.subckt tx_split VDD_FORMER VDD_SHAPER_P VDD_SHAPER_N VDD_OUTPUT VDD_MIDRAIL VSS IBIAS BIAS_EN FIRE POL HOLD CODE0 CODE1 OUT START
xformer VDD_FORMER VSS IBIAS BIAS_EN FIRE POL CODE0 CODE1 pls_p pls_nb tx_pulse_former
xshaper_p VDD_SHAPER_P VSS pls_p HOLD gp tx_shaper_p
xshaper_n VDD_SHAPER_N VSS pls_nb HOLD gn tx_shaper_n
xoutput VDD_OUTPUT VSS gp gn OUT tx_output
xmidrail VDD_MIDRAIL VSS START OUT tx_midrail
cw_pls_p pls_p VSS 4f
cw_pls_nb pls_nb VSS 4f
cw_gp gp VSS 6f
cw_gn gn VSS 6f
cw_out OUT VSS 15f
.ends tx_split

* supply, then one sense per leaf, named vsense_block_LEAF
vsplit_supply split_vdd_source 0 {vdd}
vsense_split_vdd split_vdd_source split_vdd 0
vsense_block_former split_vdd split_vdd_former 0
vsense_block_shaper_p split_vdd split_vdd_shaper_p 0
vsense_block_shaper_n split_vdd split_vdd_shaper_n 0
vsense_block_output split_vdd split_vdd_output 0
vsense_block_midrail split_vdd split_vdd_midrail 0
xsplit split_vdd_former split_vdd_shaper_p split_vdd_shaper_n split_vdd_output split_vdd_midrail 0
+ split_ibias split_bias_en split_fire split_pol split_hold split_code0 split_code1 split_out split_start tx_split

* buffers, on a supply of their own so that vlogic feeds only the macro's buffers
vsplit_logic split_logic 0 {vdd}
xsplit_buffer_fire fire_source 0 0 split_logic split_logic split_fire sky130_fd_sc_hd__buf_2
xsplit_buffer_pol pol_source 0 0 split_logic split_logic split_pol sky130_fd_sc_hd__buf_2
xsplit_buffer_bias bias_source 0 0 split_logic split_logic split_bias_en sky130_fd_sc_hd__buf_2
xsplit_buffer_hold hold_source 0 0 split_logic split_logic split_hold sky130_fd_sc_hd__buf_2
xsplit_buffer_code0 code0_source 0 0 split_logic split_logic split_code0 sky130_fd_sc_hd__buf_2
xsplit_buffer_code1 code1_source 0 0 split_logic split_logic split_code1 sky130_fd_sc_hd__buf_2
xsplit_buffer_start start_source 0 0 split_logic split_logic split_start sky130_fd_sc_hd__buf_2

* reference mirror and its wiring
vsplit_reference split_reference_supply 0 {vdd}
isplit_reference split_reference_gate 0 {reference_current}
xsplit_reference split_reference_gate split_reference_gate split_reference_supply split_reference_supply sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsplit_mirror split_ibias_source split_reference_gate split_reference_supply split_reference_supply sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_split_ibias split_ibias_source split_ibias 0
csplit_wire_ibias split_ibias 0 50f

* antenna network
vsense_split_couple split_out split_couple_top 0
csplit_couple split_couple_top split_ant 1n
rsplit_antenna split_ant 0 50
lsplit_shunt split_ant split_shunt 100n
rsplit_shunt split_shunt 0 21
