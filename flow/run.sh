#!/usr/bin/env bash
# ==========================================================================
# run.sh    ondac_seq through the stock ORFS flow, then STA at two corners
# ==========================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$(realpath -m "${SIGNOFF_DIR:-$root/build}/flow")
results=$work/results/ihp-sg13g2/ondac_seq/base
reports=$work/reports/ihp-sg13g2/ondac_seq/base
library=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
  echo "flow: $*" >&2
  exit 1
}

# --------------------------------------------------------------------------
# Stock flow on two cores
# --------------------------------------------------------------------------
# The flow's own 'make lvs' is left out, because it fails as installed.
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
if ! env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS timeout 1200 \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "ORFS failed or timed out, log in $work/flow.log"
fi
echo "flow: ORFS took $((SECONDS - start)) s" >&2

# --------------------------------------------------------------------------
# Registers against the netlist that the sign-off simulates
# --------------------------------------------------------------------------
netlist=${SIGNOFF_NETLIST:-$root/build/seq/ondac_seq.spice}
[[ -r $netlist ]] || fail "no netlist of ondac_seq at $netlist"
registers() {
  { grep -oE 'sg13g2_(dfr|dlh|lgcp)[a-z0-9_]*' || true; } | sort | uniq -c
}
expected=$(awk '/^\.subckt ondac_seq /, /^\.ends/ { if (!/^[.*]/) print }' "$netlist" | registers)
routed=$(registers <"$results/6_final.v")
[[ -n $expected && $expected == "$routed" ]] ||
  fail "registers differ from $netlist: $(echo $expected) against $(echo $routed)"

# --------------------------------------------------------------------------
# Violations of the final layout
# --------------------------------------------------------------------------
[[ -r $reports/5_route_drc.rpt ]] || fail "no detailed-route DRC report"
drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)

RESULTS=$results openroad -no_init -exit "$root/flow/routed.tcl" >"$work/routed.log" 2>&1 ||
  fail "routed.tcl failed, log in $work/routed.log"
antennas=$(awk '$1 == "antennas" && $2 ~ /^[0-9]+$/ {print $2}' "$work/routed.log")
unrouted=$(awk '$1 == "unrouted" && $2 ~ /^[0-9]+$/ {print $2}' "$work/routed.log")
[[ -n $antennas && -n $unrouted ]] || fail "no antenna or unrouted count in $work/routed.log"

# --------------------------------------------------------------------------
# Timing, one corner a session
# --------------------------------------------------------------------------
# Parasitics are the SPEF that the flow extracts from its final database.
setup=()
hold=()
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  log=$work/sta_$corner.log
  LIBERTY=$library/sg13g2_stdcell_$corner.lib RESULTS=$results SDC=$root/flow/constraint.sdc \
    openroad -no_init -exit -threads 2 "$root/flow/sta.tcl" >"$log" 2>&1 ||
    fail "sta.tcl failed at $corner, log in $log"
  number='^-?[0-9]+\.[0-9]+$'
  setup+=("$(awk -v n="$number" '$1 == "setup" && $2 ~ n {print $2}' "$log")")
  hold+=("$(awk -v n="$number" '$1 == "hold" && $2 ~ n {print $2}' "$log")")
  [[ -n ${setup[-1]} && -n ${hold[-1]} ]] || fail "no slack in $log"
done

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
worst() {
  printf '%s\n' "$@" | sort -g | head -n 1
}
echo "violations = $((drc + antennas + unrouted))"
printf 'setup_slack_ns = %.3f\n' "$(worst "${setup[@]}")"
printf 'hold_slack_ns = %.3f\n' "$(worst "${hold[@]}")"
