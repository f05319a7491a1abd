#!/usr/bin/env bash
# usage: rtl/flow.sh WORK_FOLDER
set -euo pipefail

# read whole before it runs, so an edit during a run cannot shift it
{

rtl=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$rtl")
work=${1:?usage: rtl/flow.sh WORK_FOLDER}
mkdir -p "$work"
work=$(cd "$work" && pwd)
case "$work/" in
    "$root"/* | "$FLOW_HOME"/* | /opt/*) echo "flow.sh: the work folder must lie outside $root, \$FLOW_HOME and /opt"; exit 2 ;;
esac

lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
for file in "$slow_lib" "$fast_lib" "$rtl/trim_fsm.sv"; do
    [ -f "$file" ] || { echo "flow.sh: missing $file"; exit 2; }
done

# constraints
cat > "$work/trim_fsm.sdc" <<'EOF'
current_design trim_fsm
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_delay -clock clk -max 4.0 [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -clock clk -min 0.5 [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
EOF

# timing repair once the tree is built
cat > "$work/post_cts.tcl" <<EOF
set ::clock_tree_built 1
source $work/trim_fsm.sdc
repair_timing_helper
detailed_placement
EOF

cat > "$work/config.mk" <<EOF
export DESIGN_NAME = trim_fsm
export DESIGN_NICKNAME = trim_fsm
export PLATFORM = sky130hd
export VERILOG_FILES = $rtl/trim_fsm.sv
export SDC_FILE = $work/trim_fsm.sdc
export SYNTH_HDL_FRONTEND = slang
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export CORNERS = slow fast
export SLOW_LIB_FILES = $slow_lib
export FAST_LIB_FILES = $fast_lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $work/post_cts.tcl
EOF

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log"; echo "flow.sh: the flow failed, see $work/flow.log"; exit 1; }

results=$work/results/sky130hd/trim_fsm/base
for file in 6_final.v 6_final.spef 6_final.odb; do
    [ -f "$results/$file" ] || { echo "flow.sh: the flow left no $results/$file"; exit 1; }
done

# nets left without wires
cat > "$work/unrouted.tcl" <<EOF
read_db $results/6_final.odb
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[\$net getSigType] ni {SIGNAL CLOCK}} continue
    if {[llength [\$net getITerms]] + [llength [\$net getBTerms]] < 2} continue
    if {[\$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets = \$unrouted"
EOF
openroad -no_init -exit "$work/unrouted.tcl" > "$work/unrouted.log" 2>&1 \
    || { echo "flow.sh: the count of unrouted nets failed, see $work/unrouted.log"; exit 1; }

# sign-off timing, one corner a session
for corner in slow fast; do
    if [ $corner = slow ]; then liberty=$slow_lib; else liberty=$fast_lib; fi
    cat > "$work/sta_$corner.tcl" <<EOF
read_liberty $liberty
read_verilog $results/6_final.v
link_design trim_fsm
read_sdc $work/trim_fsm.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
exit
EOF
    sta -no_init -exit "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { echo "flow.sh: sta failed at the $corner corner, see $work/sta_$corner.log"; exit 1; }
done

echo "flow_minutes = $(( ($(date +%s) - start + 30) / 60 ))"
exit
}
