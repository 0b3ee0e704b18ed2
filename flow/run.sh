#!/usr/bin/env bash
# flow/run.sh [OUTPUT_FOLDER], default $SIGNOFF_DIR or build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs

# abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}
: "${FLOW_HOME:?FLOW_HOME is unset}"
: "${PDK_ROOT:?PDK_ROOT is unset}"

fail() {
  echo "flow: $*" >&2
  exit 1
}

# stock flow, synthesis to the final GDS
start=$(date +%s)
rm -rf "$work" "$out"/sta_*
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" FLOW_VARIANT=base > "$out/orfs.log" 2>&1; then
  tail -n 30 "$out/orfs.log" >&2
  fail "ORFS failed, see $out/orfs.log"
fi
wall=$(( $(date +%s) - start ))

results=$work/results/sky130hd/cal_sar/base
reports=$work/reports/sky130hd/cal_sar/base
logs=$work/logs/sky130hd/cal_sar/base
for file in "$results/6_final.gds" "$results/6_final.odb" "$results/6_final.v" \
  "$results/6_final.spef" "$logs/5_2_route.log"; do
  [ -s "$file" ] || fail "missing $file"
done
cp "$results/6_final.gds" "$out/cal_sar.gds"

# detailed router's report, one entry per violation and empty when clean,
# checked against the count in its log
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || fail "missing $drc"
violations=$(grep -c 'violation type:' "$drc" || true)
logged=$(sed -n 's/.*DRT-0199\].*Number of violations = *\([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$logged" ] || fail "no violation count in $logs/5_2_route.log"
[ "$violations" = "$logged" ] || fail "$drc lists $violations violations, the router logged $logged"

# slow and fast Liberty, one corner for each session. The hot files are
# timed as well, because at 1.60 V neither ss file is slower on every arc.
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:ss_n40C_1v60 slow_hot:ss_100C_1v60 fast:ff_n40C_1v95 fast_hot:ff_100C_1v95; do
  name=${corner%%:*}
  LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib NETLIST=$results/6_final.v \
    SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc REPORT=$out/sta_$name.txt \
    sta -no_splash -exit "$root/flow/sta.tcl" > "$out/sta_$name.log" 2>&1 \
    || fail "sta failed at $name, see $out/sta_$name.log"
  grep -q '^Error' "$out/sta_$name.log" && fail "sta reported errors at $name, see $out/sta_$name.log"
  [ -s "$out/sta_$name.txt" ] || fail "sta wrote no report at $name"
  grep -qx 'untimed 0' "$out/sta_$name.txt" || fail "register inputs left untimed at $name, see $out/sta_$name.log"
done

# figures from the reports
figure() {
  local value
  value=$(awk -v key="$2" '$1 == key { print $2 }' "$out/sta_$1.txt")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $2 in sta_$1.txt"
  # an unconstrained design reports an infinite slack
  awk -v v="$value" 'BEGIN { exit !(v < 1000) }' || fail "$2 at $1 is $value, nothing is timed"
  echo "$value"
}
worst() {
  printf '%s\n' "$@" | sort -g | head -n 1
}
setup=() hold=()
for name in slow slow_hot fast fast_hot; do
  s=$(figure $name setup_slack_ns)
  h=$(figure $name hold_slack_ns)
  slews=$(figure $name slew_violations)
  caps=$(figure $name capacitance_violations)
  setup+=("$s") hold+=("$h")
  echo "$name: setup $s ns, hold $h ns, $slews slew and $caps capacitance violations"
done

cells=$(awk '$1 == "cells" { print $2 }' "$out/sta_slow.txt")
area=$(awk '$1 == "area_um2" { print $2 }' "$out/sta_slow.txt")
[[ $cells =~ ^[0-9]+$ && $area =~ ^[0-9.]+$ ]] || fail "no cell count or area in sta_slow.txt"

echo "cells = $cells"
echo "cell_area_um2 = $area"
echo "flow_wall_s = $wall"
echo "route_violations = $violations"
echo "setup_slack_ns = $(worst "${setup[@]}")"
echo "hold_slack_ns = $(worst "${hold[@]}")"
