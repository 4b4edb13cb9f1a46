#!/bin/bash
set -u -o pipefail

cd "$(dirname "$0")/.." || exit 1
root=$PWD

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work" && work=$(cd "$work" && pwd) || exit 1

results=$work/results/ihp-sg13g2/offset_search/base
reports=$work/reports/ihp-sg13g2/offset_search/base
logs=$work/logs/ihp-sg13g2/offset_search/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# A figure is one number, read from one line; anything else stops the bench.
number() {
  case $2 in
    '' | *[!0-9.eE+-]*) fail "no number for $1" ;;
  esac
  echo "$2"
}

# STOCK FLOW
# Every run starts from the RTL, so the figures always belong to the tree as it stands.
# The folder may hold the caller's own logs, so only the flow's folders and this script's files go.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/activity* \
  "$work"/{flow,drc,timing_slow,timing_fast,liberty_power}.log "$work"/power_*.log \
  "$work/typ_power.lib"
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 finish) > "$work/flow.log" 2>&1 \
  || fail "the flow stopped, see $work/flow.log"

# DRC
# The flow's KLayout deck on the final GDS, as its drc target runs it, with the deck's own
# switch for the global density rules turned off. Those rules judge the whole die after fill
# (windows of 800 um), which the top level owns.
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
  -rd densityRules=false -rd threads=1 \
  -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1 \
  || fail "KLayout DRC stopped, see $work/drc.log"

# TIMING
for corner in slow fast; do
  FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_CORNER=$corner \
    openroad -no_init -threads 2 -exit flow/timing.tcl > "$work/timing_$corner.log" 2>&1 \
    || fail "timing at $corner stopped, see $work/timing_$corner.log"
done

# ACTIVITY
# The routed netlist runs in Icarus, and so does the RTL: one fast-mode calibration, and the
# steady state after READY in each mode. Their lengths and codes must agree, or the netlist's
# switching would describe another circuit.
cells=$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v
bench="flow/activity_tb.sv model/comparator.sv"
# the comparator model at the logic bench's 50 ps step
[ "$(grep -c '^time_step = ' model/params/typ.txt)" -eq 1 ] || fail "no single time_step in model/params/typ.txt"
sed 's/^time_step = .*/time_step = 50e-12/' model/params/typ.txt > "$work/activity_params.txt" \
  || fail "no model parameters"
iverilog -g2012 -s offset_search_activity_tb -o "$work/activity_rtl.vvp" $bench \
  rtl/offset_search.sv > "$work/activity_build.log" 2>&1 \
  && iverilog -g2012 -s offset_search_activity_tb -o "$work/activity_netlist.vvp" $bench \
    "$results/6_final.v" "$cells" >> "$work/activity_build.log" 2>&1 \
  || fail "the activity bench did not build, see $work/activity_build.log"

# activity NAME MODE WINDOW: both runs, their comparison, and $work/activity_NAME.vcd
activity() {
  local name=$1 results_re
  results_re='^(calibration_cycles|fault|trim|ready_cycles|ready_at_end|trim_at_end) = '
  for run in rtl netlist; do
    local dump=
    [ $run = netlist ] && dump=+vcd=$work/activity_$name.vcd
    vvp -n "$work/activity_$run.vvp" +model_params="$work/activity_params.txt" +mode="$2" \
      +window="$3" $dump > "$work/activity_${name}_$run.log" 2>&1 \
      || fail "the $name activity run stopped, see $work/activity_${name}_$run.log"
    ! grep -q "^READY not high" "$work/activity_${name}_$run.log" || fail "no READY in the $name $run run"
    [ "$(grep -c -E '^(calibration_cycles|fault|trim) = ' "$work/activity_${name}_$run.log")" -eq 3 ] \
      || fail "no single result of each kind in $work/activity_${name}_$run.log"
  done
  if [ "$3" = ready ]; then
    grep -q '^ready_at_end = 1$' "$work/activity_${name}_netlist.log" \
      || fail "READY did not stay high through the $name window"
  fi
  diff <(grep -E "$results_re" "$work/activity_${name}_rtl.log") \
    <(grep -E "$results_re" "$work/activity_${name}_netlist.log") > /dev/null \
    || fail "the netlist's $name run differs from the RTL's"
}

activity calibration fast calibration
activity ready_fast fast ready
activity ready_lp lp ready
cycles=$(sed -n 's/^calibration_cycles = \([0-9]*\)$/\1/p' "$work/activity_calibration_netlist.log")
cycles=$(number "calibration cycles" "$cycles") || exit 1

# POWER
# Once on the kit's typical Liberty as it stands, once on a copy whose default internal power
# of input pins counts only in the states that no when covers (see liberty_power.py). The rows'
# figures are the copy's.
typical=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
python3 flow/liberty_power.py "$typical" "$work/typ_power.lib" 2> "$work/liberty_power.log" \
  || fail "the Liberty copy failed, see $work/liberty_power.log"

# power NAME LIBERTY VCD PERIOD: the block's total in W, from $work/power_NAME.log
power() {
  local liberty=$typical total
  [ "$2" = typ ] && liberty=$work/typ_power.lib
  FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_LIBERTY=$liberty FLOW_NAME=$1 \
    FLOW_VCD=$3 FLOW_SAMPLE_PERIOD=$4 \
    openroad -no_init -threads 2 -exit flow/power.tcl > "$work/power_$1.log" 2>&1 \
    || fail "power $1 stopped, see $work/power_$1.log"
  # CLK_CAL makes 2 transitions a period, or the dump's span was misread
  awk '/^activity CLK_CAL / { found++; if ($3 >= 1.99 && $3 <= 2.01) good++ }
    END { exit !(found == 1 && good == 1) }' "$work/power_$1.log" \
    || fail "power $1: no single activity of CLK_CAL at 2 transitions a period"
  total=$(sed -n "s/^power $1 total \(.*\)\$/\1/p" "$work/power_$1.log")
  number "power $1" "$total"
}

kit_power=$(power kit kit "$work/activity_calibration.vcd" 2.5) || exit 1
power=$(power typ typ "$work/activity_calibration.vcd" 2.5) || exit 1
ready_fast=$(power ready_fast typ "$work/activity_ready_fast.vcd" 2.5) || exit 1
ready_lp=$(power ready_lp typ "$work/activity_ready_lp.vcd" 10) || exit 1
kit_ready_fast=$(power kit_ready_fast kit "$work/activity_ready_fast.vcd" 2.5) || exit 1
kit_ready_lp=$(power kit_ready_lp kit "$work/activity_ready_lp.vcd" 10) || exit 1

# VIOLATIONS
[ -f "$reports/5_route_drc.rpt" ] || fail "no router report"
route=$(grep -c "violation type:" "$reports/5_route_drc.rpt")
route_log=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
route_log=$(number "the router's last count" "$route_log") || exit 1
[ "$route" -eq "$route_log" ] || fail "router report ($route) and log ($route_log) differ"

# The last antenna check in the router's log is the one that wrote the (empty when clean) report.
[ -f "$reports/drt_antennas.log" ] || fail "no antenna report"
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
antenna=$(number "antenna violations" "$antenna") || exit 1

drc=$(python3 -c '
import sys
import xml.etree.ElementTree as tree
print(len(tree.parse(sys.argv[1]).getroot().find("items")))
' "$reports/6_drc.lyrdb") || fail "unreadable DRC report"
drc=$(number "DRC markers" "$drc") || exit 1

echo "flow: router $route, antenna $antenna, DRC $drc" >&2

# SLACK
# The worst of both corners at both sample rates, with the SDC's derates.
setup=
hold=
for corner in slow fast; do
  for period in 2.5 2.0; do
    line=$(grep "^timing $corner $period setup " "$work/timing_$corner.log")
    [ "$(echo "$line" | wc -l)" -eq 1 ] || fail "no single timing line for $corner at $period ns"
    read -r _ _ _ _ corner_setup _ corner_hold <<< "$line"
    corner_setup=$(number "setup slack at $corner" "$corner_setup") || exit 1
    corner_hold=$(number "hold slack at $corner" "$corner_hold") || exit 1
    echo "flow: $corner, CLK at $period ns: setup $corner_setup ns, hold $corner_hold ns" >&2
    setup=$(awk -v a="${setup:-$corner_setup}" -v b="$corner_setup" 'BEGIN { print (b < a ? b : a) }')
    hold=$(awk -v a="${hold:-$corner_hold}" -v b="$corner_hold" 'BEGIN { print (b < a ? b : a) }')
  done
done

t_activity=$(sed -n 's/^activity T \(.*\)$/\1/p' "$work/power_typ.log")
t_activity=$(number "activity of T" "$t_activity") || exit 1
t_ready=$(sed -n 's/^activity T \(.*\)$/\1/p' "$work/power_ready_fast.log")
t_ready=$(number "activity of T after READY" "$t_ready") || exit 1
awk -v c="$cycles" -v t="$t_activity" -v k="$kit_power" -v r="$t_ready" \
  -v kf="$kit_ready_fast" -v kl="$kit_ready_lp" 'BEGIN {
  printf "flow: calibration of %d CLK_CAL cycles, T %.3f transitions a CLK cycle\n", c, t
  printf "flow: %.1f uW with the default internal power counted in every state\n", k * 1e6
  printf "flow: after READY, T %.3f transitions a CLK cycle; with the default internal power in every state %.1f uW fast, %.1f uW LP\n", r, kf * 1e6, kl * 1e6
}' >&2

echo "violations = $((route + antenna + drc))"
awk -v s="$setup" -v h="$hold" -v p="$power" -v f="$ready_fast" -v l="$ready_lp" 'BEGIN {
  printf "setup_slack_ns = %.3f\nhold_slack_ns = %.3f\npower_uw = %.1f\n", s, h, p * 1e6
  printf "power_ready_fast_uw = %.1f\npower_ready_lp_uw = %.1f\n", f * 1e6, l * 1e6
}'

echo "flow: CPU time of the script, then of the tools (user, system)" >&2
times >&2
