#!/usr/bin/env bash
# Stock OpenROAD flow on ustpulse_ctrl (sky130hd, 100 MHz), then slack, violations and energy per symbol
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}/orfs")
cores=${FLOW_CORES:-2}
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

mkdir -p "$work"
cd "$work"

# flow
# The stock targets stop at finish. The flow's lvs target fails on sky130hd as
# installed, and the layout is not needed beyond the routed database.
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="$cores" finish > flow.log 2>&1 || {
    tail -n 40 flow.log >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
}

results=$work/results/sky130hd/ustpulse_ctrl/base
metrics=$work/logs/sky130hd/ustpulse_ctrl/base/5_2_route.json
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" "$metrics"; do
    [ -s "$file" ] || { echo "missing $file" >&2; exit 1; }
done

# readout
export RESULTS=$results LIB_DIR=$lib_dir
cat > readout.tcl <<'TCL'
read_db $::env(RESULTS)/6_final.odb
define_corners slow fast typical
read_liberty -corner slow    $::env(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast    $::env(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $::env(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
foreach corner {slow fast typical} {
    read_spef -corner $corner $::env(RESULTS)/6_final.spef
}

foreach corner {slow fast} {
    set setup [sta::worst_slack -max -corner $corner]
    set hold  [sta::worst_slack -min -corner $corner]
    puts "slack $corner $setup $hold"
}

puts "antenna [check_antennas]"

# activity of back-to-back symbols at 20 Msymbol/s with random bits
# Activities are toggles per clock cycle, set on the register outputs. Over the
# five cycles of a symbol fire, bias_en, hold and bit_ready toggle twice and busy
# stays high. The counter's bits toggle four, two and two times, and pol and
# bit_data change on half the bits. The start count has ended.
set_power_activity -input -activity 0.0 -duty 1.0
set_power_activity -input_ports bit_data -activity 0.1 -duty 0.5
foreach {register activity duty} {
    fire 0.4 0.2  bias_en 0.4 0.4  hold 0.4 0.6  bit_ready 0.4 0.2
    busy 0.0 1.0  pol 0.1 0.5
    cycle[0] 0.8 0.4  cycle[1] 0.4 0.4  cycle[2] 0.4 0.2
} {
    set pins {}
    foreach cell [get_cells *] {
        if { [string first "$register\$" [get_full_name $cell]] == 0 } {
            lappend pins [get_pins -of_objects $cell -filter "direction == output"]
        }
    }
    if { [llength $pins] != 1 } { error "register $register not found once" }
    set_power_activity -pins [lindex $pins 0] -activity $activity -duty $duty
}

# start registers, still once the start is over (start_done high, the others low)
set held 0
foreach cell [get_cells *] {
    set name [get_full_name $cell]
    if { [string first "start\$" $name] == 0 || [string first "start_count\[" $name] == 0 } {
        set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] -activity 0.0 -duty 0.0
        incr held
    } elseif { [string first "start_done\$" $name] == 0 } {
        set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] -activity 0.0 -duty 1.0
        incr held
    }
}
if { $held < 3 } { error "start registers not found" }
report_power -corner typical
puts "power_typical [lindex [sta::design_power [sta::find_scene typical]] 3]"
TCL
openroad -no_init -no_splash -exit readout.tcl > readout.log 2>&1 || {
    tail -n 20 readout.log >&2
    exit 1
}

# figures
python3 - "$metrics" readout.log <<'PY'
import json, re, sys

metrics = json.load(open(sys.argv[1]))
drc = metrics.get("detailedroute__route__drc_errors")
if drc is None:
    sys.exit("no detailed-route violation count in " + sys.argv[1])
text = open(sys.argv[2]).read()

slack = {}
for corner, setup, hold in re.findall(r"^slack (\w+) (\S+) (\S+)$", text, re.M):
    slack[corner] = min(float(setup), float(hold))
antenna = re.search(r"^antenna (\d+)$", text, re.M)
power = re.search(r"^power_typical (\S+)$", text, re.M)
if set(slack) != {"slow", "fast"} or not antenna or not power:
    sys.exit("readout incomplete, see readout.log")

print(f"route_violations = {int(drc) + int(antenna.group(1))}")
print(f"slack_slow_ns = {slack['slow']:.3f}")
print(f"slack_fast_ns = {slack['fast']:.3f}")
print(f"control_power_uw = {float(power.group(1)) * 1e6:.2f}")
print(f"control_energy_pj = {float(power.group(1)) * 50e-9 * 1e12:.3f}")
PY
