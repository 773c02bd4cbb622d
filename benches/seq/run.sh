#!/usr/bin/env bash
# ==========================================================================
# run.sh    sequencer bench and reset test in Icarus
# ==========================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seq_bench}
netlist=${SIGNOFF_NETLIST:-$root/build/seq/ondac_seq.spice}
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
for file in "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
  [[ -f $file ]] || fail "no cell models at $file"
done

[[ -f $netlist ]] || fail "no sequencer netlist at $netlist"

mkdir -p "$work"
cd "$work"

# --------------------------------------------------------------------------
# Compile
# --------------------------------------------------------------------------
# Both benches run on the RTL and on the synthesised netlist of kit cells.
python3 "$root/benches/seq/netlist.py" "$netlist" seq_cells.v || fail "netlist.py failed on $netlist"
declare -A sequencer=([rtl]="$root/rtl/ondac_seq.sv" [cells]="$work/seq_cells.v")

# The kit's cell models use specify constructs that Icarus cannot compile, so
# timing is dropped and only their function is simulated.
compile() {
  iverilog -g2012 -gno-specify -o "$1_$2.vvp" "$root/benches/seq/$1.sv" \
    "$root/rtl/ondac_model.sv" "$root/rtl/ondac_pgate.sv" "${sequencer[$2]}" \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" >"$1_$2.compile.log" 2>&1 \
    || { grep -v "sorry: ifnone" "$1_$2.compile.log" >&2; fail "$1 does not compile on the $2 sequencer"; }
}

# vvp reports some run-time faults without stopping, so its log is searched
# for them as well as its exit status checked.
simulate() {
  local log=$1 status=0
  shift
  vvp -n "$@" >"$log" 2>&1 || status=$?
  if ((status)); then
    tail -20 "$log" >&2
    fail "$log: vvp exited with $status"
  fi
  if grep -q -E "VVP ERROR|^ERROR|^FATAL|Error:" "$log"; then
    grep -E "VVP ERROR|^ERROR|^FATAL|Error:" "$log" | head -5 >&2
    fail "$log: the simulator reported an error"
  fi
}

# the one value printed as "NAME = N" in a log
figure() {
  local found
  found=$(grep -E "^$2 = [0-9]+$" "$1" || true)
  [[ $(grep -c . <<<"$found") -eq 1 && -n $found ]] || fail "$1: no single line '$2 = N'"
  echo "${found##* = }"
}

failures=0
x_outputs=0
summary=()
for kind in rtl cells; do
  compile tb_sequence "$kind"
  compile tb_reset "$kind"

  # self-checking bench
  log=sequence_$kind.log
  simulate "$log" "tb_sequence_$kind.vvp"
  checks=$(figure "$log" checks)
  failures=$((failures + $(figure "$log" failures)))
  grep "^FAIL" "$log" | head -10 >&2 || true

  # reset test: every start state of the clock, d unknown or known
  samples=0
  for clock in run high low; do
    for data in x value; do
      log=reset_${kind}_${clock}_${data}.log
      simulate "$log" "tb_reset_$kind.vvp" "+clock=$clock" "+data=$data"
      grep -E "^(X|FAIL) " "$log" | head -5 >&2 || true
      x_outputs=$((x_outputs + $(figure "$log" x_outputs)))
      failures=$((failures + $(figure "$log" failures)))
      samples=$((samples + $(figure "$log" samples)))
    done
  done
  summary+=("$kind: $checks checks, reset test 6 runs of $samples samples")
done

echo "sequencer bench and reset test, ${summary[0]}; ${summary[1]}"
echo "failures = $failures"
echo "x_outputs = $x_outputs"
