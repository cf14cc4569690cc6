#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  riccap_ctrl through the stock flow, slack and violations
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
logs=$work/logs/sky130hd/riccap_ctrl/base
reports=$work/reports/sky130hd/riccap_ctrl/base
results=$work/results/sky130hd/riccap_ctrl/base
cell_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
  echo "flow: $*" >&2
  exit 1
}

# ---------------------------------------------------------------- flow
# make runs in the work folder, because extraction writes a scratch file
# into the current folder.
rm -rf "$work"
mkdir -p "$work"
make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" \
  > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "the flow failed (build/flow/flow.log)"; }

for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" "$logs/6_report.json"; do
  [ -s "$file" ] || fail "no $file"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed routing report"

# ---------------------------------------------------------------- timing
# One session for each corner, with the SDC and its 5% derate
for corner in slow fast; do
  case $corner in
    slow) lib=sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  cat > "$work/timing_$corner.tcl" <<TCL
read_liberty $cell_lib/$lib
read_db $results/6_final.odb
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
puts "setup = [worst_slack -max]"
puts "hold = [worst_slack -min]"
TCL
  openroad -no_init -no_splash -threads 1 -exit "$work/timing_$corner.tcl" > "$work/timing_$corner.log" 2>&1 \
    || fail "timing at $corner failed (build/flow/timing_$corner.log)"
done

# Worst over both corners; a slack beyond 1e6 ns means no path was timed
cat "$work"/timing_slow.log "$work"/timing_fast.log | awk '
  /^setup = -?[0-9.e+-]+$/ { setup = (n_setup++ == 0 || $3 < setup) ? $3 : setup }
  /^hold = -?[0-9.e+-]+$/  { hold  = (n_hold++  == 0 || $3 < hold)  ? $3 : hold }
  END {
    if (n_setup != 2 || n_hold != 2 || setup > 1e6 || hold > 1e6) exit 1
    printf "setup_slack_ns = %.4f\nhold_slack_ns = %.4f\n", setup, hold
  }' > "$work/slack.txt" || fail "slack unread (build/flow/timing_*.log)"

# ---------------------------------------------------------------- violations
# Routing DRC from the router's report, antenna and electrical counts from
# the flow's own metrics
drc=$(grep -c "violation type:" "$reports/5_route_drc.rpt" || true)
others=$(python3 - "$logs/5_2_route.json" "$logs/6_report.json" <<'PY'
import json, sys
route, final = (json.load(open(path)) for path in sys.argv[1:3])
counts = [route["detailedroute__antenna__violating__nets"],
          final["finish__timing__drv__max_slew"],
          final["finish__timing__drv__max_cap"],
          final["finish__timing__drv__max_fanout"]]
if any(int(count) < 0 for count in counts):
    sys.exit("a count was not taken")
print(sum(int(count) for count in counts))
PY
) || fail "violation counts unread"

cat "$work/slack.txt"
echo "violations = $((drc + others))"
