#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# flow.sh  Search logic through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/flow/config.mk
sdc=$root/flow/bayrex_search.sdc
work=$root/build/flow
results=$work/results/sky130hd/bayrex_search/base
logs=$work/logs/sky130hd/bayrex_search/base
stamp=$work/inputs.sha256
cores=2

fail() {
  echo "flow: $*" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
command -v openroad >/dev/null || fail "openroad is not on PATH"
command -v yosys >/dev/null || fail "yosys is not on PATH"

orfs() {
  make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" \
    WORK_HOME="$work" NUM_CORES="$cores" "$@"
}

orfs_value() {
  local line
  line=$(orfs -s "print-$1" 2>/dev/null | grep "^$1: ") || fail "the flow does not define $1"
  echo "${line#"$1: "}"
}

slow_lib=$(orfs_value SLOW_LIB_FILES)
fast_lib=$(orfs_value FAST_LIB_FILES)
for lib in $slow_lib $fast_lib; do
  [ -f "$lib" ] || fail "missing Liberty file $lib"
done

# ---------------------------------------------------------------- input stamp
# Results are current only while every input and tool that made them is
# unchanged.
inputs_hash() {
  {
    sha256sum "$root/rtl/bayrex_search.sv" "$config" "$sdc" "$root/flow/flow.sh"
    sha256sum $slow_lib $fast_lib
    sha256sum "$FLOW_HOME/Makefile" "$FLOW_HOME"/scripts/*.tcl "$FLOW_HOME"/scripts/*.mk \
      "$FLOW_HOME/platforms/sky130hd/config.mk"
    sha256sum "$(command -v openroad)" "$(command -v yosys)"
  } | sed "s|$root/||" | sha256sum | cut -d' ' -f1
}

current() {
  [ -f "$stamp" ] && [ "$(cat "$stamp")" = "$(inputs_hash)" ]
}

# ---------------------------------------------------------------- build
build() {
  if current; then
    echo "flow: results in build/flow are current"
    return
  fi

  rm -rf "$work"
  mkdir -p "$work"
  local start=$SECONDS
  children_cpu > "$work/cpu_before"

  # TMPDIR is short because yosys-abc hangs on a long one.
  (cd "$work" && TMPDIR=/tmp orfs finish > "$work/flow.log" 2>&1) \
    || { tail -n 40 "$work/flow.log" >&2; fail "the flow stopped, see build/flow/flow.log"; }

  children_cpu > "$work/cpu_after"
  awk -v wall=$((SECONDS - start)) 'NR == 1 { before = $1 } NR == 2 { after = $1 }
    END { printf "flow_wall_s = %d\nflow_cpu_s = %.0f\n", wall, after - before }' \
    "$work/cpu_before" "$work/cpu_after" > "$work/times.txt"
  inputs_hash > "$stamp"
  cat "$work/times.txt"
}

# user and system time of finished children, in seconds
children_cpu() {
  # times must run in this shell, not in a pipeline or substitution
  times > "$work/times.raw"
  awk 'END {
    total = 0
    for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
    printf "%.2f\n", total
  }' "$work/times.raw"
}

# ---------------------------------------------------------------- read
# One corner is loaded at a time, so neither clock latency nor repair mixes
# the slow and fast views.
read_corner() {
  local corner=$1 lib=$2 out=$3
  cat > "$out/sta_$corner.tcl" <<EOF
if {[catch {
  read_liberty $lib
  read_db $results/6_final.odb
  read_sdc $sdc
  read_spef $results/6_final.spef
  set_propagated_clock [all_clocks]
  set_timing_derate -early 0.95
  set_timing_derate -late  1.05

  report_checks -path_delay max -digits 3 -group_path_count 5 -format full_clock_expanded
  report_checks -path_delay min -digits 3 -group_path_count 5 -format full_clock_expanded

  foreach {name check} {setup max hold min} {
    set slack [sta::worst_slack_cmd \$check]
    if {\$slack > 1e-6} { error "no \$name path is timed" }
    puts [format "figure ${corner} %s %.4f" \$name [expr {\$slack * 1e9}]]
  }
} message]} {
  puts "figure_error \$message"
  exit 1
}
EOF
  openroad -no_init -exit "$out/sta_$corner.tcl" > "$out/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$out/sta_$corner.log" >&2; fail "openroad stopped at the $corner corner, see $out/sta_$corner.log"; }
}

read_results() {
  local file
  for file in "$stamp" "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" "$work/times.txt"; do
    [ -f "$file" ] || fail "missing ${file#"$root/"}; run make flow"
  done
  current || fail "results in build/flow are stale; run make flow"

  local out=${SIGNOFF_DIR:-$work}
  local corner lib line name value
  mkdir -p "$out"
  declare -A slack
  for corner in slow fast; do
    lib=${corner}_lib
    lib=${!lib}
    [ "$(wc -w <<< "$lib")" -eq 1 ] || fail "the $corner corner must have exactly one Liberty file"
    read_corner "$corner" "$lib" "$out"
    for name in setup hold; do
      line=$(grep -E "^figure $corner $name -?[0-9]+\.[0-9]+$" "$out/sta_$corner.log") \
        || fail "no $name slack in $out/sta_$corner.log"
      [ "$(wc -l <<< "$line")" -eq 1 ] || fail "more than one $name slack in $out/sta_$corner.log"
      value=${line##* }
      slack[$name,$corner]=$value
      echo "${name}_slack_${corner}_ns = $value"
    done
  done

  for name in setup hold; do
    awk -v a="${slack[$name,slow]}" -v b="${slack[$name,fast]}" -v n="$name" \
      'BEGIN { printf "%s_slack_ns = %.4f\n", n, (a < b ? a : b) }'
  done

  value=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json") || fail "no violation count in ${logs#"$root/"}/5_2_route.json"
  echo "route_violations = $value"

  cat "$work/times.txt"
}

# ---------------------------------------------------------------- main
# The sign-off bench builds when needed and then reads.
case "${1:-bench}" in
  build) build ;;
  read)  read_results ;;
  bench) build; read_results ;;
  *)     fail "unknown step '$1' (build, read or bench)" ;;
esac
