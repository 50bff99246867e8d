#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$root/build/flow
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
design=ihp-sg13g2/weatherband_logic/base
results=$work/results/$design
reports=$work/reports/$design
start=$SECONDS

fail() {
  echo "flow: $*" >&2
  exit 1
}

# fresh run, one core, no parallel make
rm -rf "$work"
mkdir -p "$work"
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -j1 -C "$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the stock flow failed, see $work/flow.log"
fi

for file in 6_final.odb 6_final.spef 6_final.gds 1_2_yosys.v; do
  [[ -s $results/$file ]] || fail "missing $results/$file"
done
[[ -f $reports/5_route_drc.rpt ]] || fail "missing $reports/5_route_drc.rpt"
grep -q "Complete detail routing" "$work/logs/$design/5_2_route.log" \
  || fail "detailed routing did not complete"

# one OpenSTA session for each corner, so that no corner's latency leaks into another
report() {
  local corner=$1 lib=$2
  REPORT_CORNER=$corner REPORT_LIB=$lib REPORT_ODB=$results/6_final.odb \
    REPORT_SPEF=$results/6_final.spef REPORT_SDC=$root/flow/constraint.sdc REPORT_DIR=$reports \
    openroad -no_init -threads 1 -exit "$root/flow/report.tcl" > "$reports/report_$corner.log" 2>&1 \
    || fail "the $corner report failed, see $reports/report_$corner.log"
}
report slow "$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib"
report fast "$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib"
report typ "$lib_dir/sg13g2_stdcell_typ_1p20V_25C.lib"

value() {
  local corner=$1 name=$2 found
  found=$(awk -v name="$name" '$1 == "figure" && $2 == name { print $3 }' "$reports/report_$corner.log")
  [[ $found =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] \
    || fail "no figure $name in $reports/report_$corner.log"
  echo "$found"
}

# routing DRC from the detailed router's report, which must agree with its log
drc=$(grep -c "^ *violation type" "$reports/5_route_drc.rpt" || true)
logged=$(grep -o "Number of violations = [0-9]*" "$work/logs/$design/5_2_route.log" | tail -n 1 | grep -o "[0-9]*$") \
  || fail "no violation count in the detailed router's log"
[[ $drc == "$logged" ]] || fail "the router's report lists $drc violations and its log $logged"

lower() {
  awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f", (a < b ? a : b) }'
}

antenna=$(value slow antenna_violations)
electrical_slow=$(value slow electrical_violations)
electrical_fast=$(value fast electrical_violations)
setup_slow=$(value slow setup_slack_ns)
setup_fast=$(value fast setup_slack_ns)
hold_slow=$(value slow hold_slack_ns)
hold_fast=$(value fast hold_slack_ns)
leakage=$(value typ leakage_uw)
step_slow=$(value slow rst_to_step_slow_ns)
step_fast=$(value fast rst_to_step_fast_ns)
b8_slow=$(value slow b8_delay_slow_ns)
b8_fast=$(value fast b8_delay_fast_ns)

echo "violations = $((drc + antenna))"
echo "electrical_violations = $((electrical_slow + electrical_fast))"
echo "setup_slack_ns = $(lower "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(lower "$hold_slow" "$hold_fast")"
printf "leakage_uw = %.4g\n" "$leakage"
printf "rst_to_step_slow_ns = %.3f\n" "$step_slow"
printf "rst_to_step_fast_ns = %.3f\n" "$step_fast"
printf "b8_delay_slow_ns = %.3f\n" "$b8_slow"
printf "b8_delay_fast_ns = %.3f\n" "$b8_fast"

times > "$work/times.txt"
awk -v wall=$((SECONDS - start)) 'NR == 2 {
  split($1, user, /[ms]/); split($2, kernel, /[ms]/)
  printf "flow CPU %.1f s, wall %d s\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2], wall
}' "$work/times.txt" >&2
