#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

# SETUP
# An optional first argument of synth stops the flow after Yosys.
stage=${1:-final}
[[ "$stage" == final || "$stage" == synth ]] || fail "unknown stage $stage, usage: flow/run.sh [synth]"
[[ -n "${SIGNOFF_DIR:-}" ]] || fail "SIGNOFF_DIR is not set"
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold the ORFS Makefile"
[[ -n "${PDK_ROOT:-}" ]] || fail "PDK_ROOT is not set"
[[ -f flow/config.mk && -f rtl/idac_decoder.sv ]] || fail "must start in the project root"
[[ -x flow/yosys_abc.sh ]] || fail "flow/yosys_abc.sh is missing or not executable"
command -v yosys-abc >/dev/null || fail "yosys-abc is not on PATH"

root=$(pwd -P)
mkdir -p "$SIGNOFF_DIR"
run_dir=$(cd "$SIGNOFF_DIR" && pwd -P)
config="$root/flow/config.mk"
sdc="$root/flow/constraint.sdc"
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
declare -A corner_lib=(
  [slow]="$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib"
  [fast]="$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib"
)
for lib in "${corner_lib[@]}"; do
  [[ -f "$lib" ]] || fail "missing Liberty $lib"
done

# Every tool writes inside the run folder, so home and caches are sent there too.
mkdir -p "$run_dir/home"
export HOME="$run_dir/home"
export XDG_CACHE_HOME="$run_dir/home/.cache"
export XDG_CONFIG_HOME="$run_dir/home/.config"

# Temporary files go to a short folder under /tmp rather than the run folder. Yosys
# drives its default ABC through a pipe and waits for readline to echo each command.
# With TERM unset or dumb, readline assumes 80 columns and scrolls a longer line, so
# the echo never matches and a long TMPDIR stalls synthesis in ABC for good.
tmp_dir=$(mktemp -d -p /tmp idac_flow.XXXXXX)
trap 'rm -rf "$tmp_dir"' EXIT
trap 'exit 1' HUP INT TERM
export TMPDIR="$tmp_dir"
export PYTHONDONTWRITEBYTECODE=1
export OMP_NUM_THREADS=2

work_home="$run_dir/orfs"
variant=base
results="$work_home/results/sky130hd/idac_decoder/$variant"
logs="$work_home/logs/sky130hd/idac_decoder/$variant"
reports="$work_home/reports/sky130hd/idac_decoder/$variant"

# ABC WRAPPER
# Synthesis runs flow/synth_abc.tcl, which points Yosys at a wrapper that records each
# ABC call. Stale ORFS results would skip Yosys and leave the record empty, so every run
# starts from an empty ORFS folder.
export DECODER_ABC_WRAPPER="$root/flow/yosys_abc.sh"
export DECODER_ABC_RECORD="$run_dir/abc_calls.txt"
rm -rf "$work_home"
: >"$DECODER_ABC_RECORD"

# ORFS
if [[ "$stage" == synth ]]; then
  targets=("$results/1_2_yosys.v")
else
  targets=("$logs/6_report.log" "$results/6_final.sdc")
fi
if ! (cd "$run_dir" && make --file="$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$config" WORK_HOME="$work_home" FLOW_VARIANT="$variant" NUM_CORES=2 \
    SYNTH_SCRIPT="$root/flow/synth_abc.tcl" "${targets[@]}") >"$run_dir/flow.log" 2>&1; then
  tail -n 40 "$run_dir/flow.log" >&2
  fail "the ORFS flow failed, see $run_dir/flow.log"
fi

# ABC CALLS
# Yosys logs the same lines whichever ABC it starts, so only equal counts show that
# every call went through the wrapper. Yosys writes one netlist extraction line for
# each abc run and one ABC9_EXE header for each abc9 run, and each runs a script.
# The Liberty file is also converted to SCL by one ABC call with -c, which the log
# does not show and which needs no echo, so it is allowed but not counted.
yosys_logs=("$logs/1_1_yosys_canonicalize.log" "$logs/1_2_yosys.log")
for file in "${yosys_logs[@]}"; do
  [[ -s "$file" ]] || fail "the flow left no $file"
done
script_run='^-s -f [^ ]+/abc\.script$'
conversion='^-c read_lib .*; write_scl '
abc_logged=$(cat "${yosys_logs[@]}" |
  grep -c -E '^[0-9.]+ (Extracting gate netlist of module|Executing ABC9_EXE pass)' || true)
abc_recorded=$(grep -c -E "$script_run" "$DECODER_ABC_RECORD" || true)
abc_other=$(grep -c -v -E "$script_run|$conversion" "$DECODER_ABC_RECORD" || true)
((abc_logged > 0)) || fail "the Yosys logs in $logs show no ABC call"
((abc_other == 0)) || fail "$DECODER_ABC_RECORD holds $abc_other ABC calls of an unknown form"
((abc_recorded == abc_logged)) ||
  fail "the Yosys logs show $abc_logged ABC runs but $DECODER_ABC_RECORD holds $abc_recorded"

if [[ "$stage" == synth ]]; then
  echo "abc_calls = $abc_logged"
  exit 0
fi

for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.sdc" "$logs/5_2_route.json"; do
  [[ -s "$file" ]] || fail "the flow left no $file"
done
# The router writes its violation report empty when the routing is clean
[[ -f "$reports/5_route_drc.rpt" ]] || fail "the flow left no $reports/5_route_drc.rpt"

# SIGN-OFF TIMING, ONE CORNER A SESSION
mkdir -p "$run_dir/sta"
for corner in slow fast; do
  if ! (cd "$run_dir/sta" &&
      DECODER_LIB="${corner_lib[$corner]}" DECODER_ODB="$results/6_final.odb" \
      DECODER_SPEF="$results/6_final.spef" DECODER_SDC="$sdc" \
      DECODER_SDC_OUT="$run_dir/sta/$corner.sdc" DECODER_FIGURES="$run_dir/sta/$corner.txt" \
      openroad -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl") \
      >"$run_dir/sta/$corner.log" 2>&1; then
    tail -n 20 "$run_dir/sta/$corner.log" >&2
    fail "timing at the $corner corner failed, see $run_dir/sta/$corner.log"
  fi
done

# FIGURES
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'

figure() {
  local file=$1 name=$2 value
  value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' "$file")
  [[ "$value" =~ $number ]] || fail "no $name in $file"
  echo "$value"
}

# Each written SDC must hold early and late derates on both cell and net delays, and the
# smallest of them is the derate that was applied. write_sdc leaves out the delay type
# where cell and net derates are equal, so such a line counts for both.
derate_pct() {
  awk '
    function keep(key, pct) {
      seen[key] = 1
      if (!(key in low) || pct < low[key]) low[key] = pct
    }
    $1 == "set_timing_derate" {
      side = ""; kind = ""; scope = ""
      for (i = 2; i < NF; i++) {
        if ($i == "-early" || $i == "-late") side = $i
        if ($i == "-cell_delay" || $i == "-net_delay" || $i == "-cell_check") kind = $i
        if ($i == "-clock" || $i == "-data") scope = $i
      }
      if (side == "" || kind == "-cell_check" || scope != "" || NF != (kind == "" ? 3 : 4)) next
      value = $NF + 0
      pct = (side == "-early" ? 1 - value : value - 1) * 100
      if (kind != "-net_delay") keep(side "-cell_delay", pct)
      if (kind != "-cell_delay") keep(side "-net_delay", pct)
    }
    END {
      split("-early-cell_delay -early-net_delay -late-cell_delay -late-net_delay", keys, " ")
      least = ""
      for (k in keys) {
        if (!(keys[k] in seen)) exit 1
        if (least == "" || low[keys[k]] < least) least = low[keys[k]]
      }
      printf "%.6g\n", least
    }' "$1"
}

setup_slow=$(figure "$run_dir/sta/slow.txt" setup_slack_ns)
hold_slow=$(figure "$run_dir/sta/slow.txt" hold_slack_ns)
setup_fast=$(figure "$run_dir/sta/fast.txt" setup_slack_ns)
hold_fast=$(figure "$run_dir/sta/fast.txt" hold_slack_ns)

derate=
for file in "$results/6_final.sdc" "$run_dir/sta/slow.sdc" "$run_dir/sta/fast.sdc"; do
  value=$(derate_pct "$file") || fail "$file lacks an early or late derate on cell or net delays"
  [[ "$value" =~ $number ]] || fail "no derate could be read from $file"
  if [[ -z "$derate" ]] || awk -v a="$value" -v b="$derate" 'BEGIN { exit !(a < b) }'; then
    derate=$value
  fi
done

violations=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1])).get("detailedroute__route__drc_errors")
if not isinstance(value, int):
    sys.exit(1)
print(value)' "$logs/5_2_route.json") || fail "no detailed-route violation count in $logs/5_2_route.json"
reported=$(grep -c -i '^ *violation type' "$reports/5_route_drc.rpt" || true)
[[ "$reported" == "$violations" ]] ||
  fail "the route metrics give $violations violations but 5_route_drc.rpt lists $reported"

echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "derate_pct = $derate"
echo "route_violations = $violations"
echo "abc_calls = $abc_logged"
