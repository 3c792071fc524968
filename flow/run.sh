#!/bin/sh
# Trim search through the kit's stock ORFS flow, then its slack at the slow and fast corners
set -eu

die() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

[ -f flow/config.mk ] || die "run from the project root"
[ -f "${FLOW_HOME:-}/Makefile" ] || die "no ORFS under FLOW_HOME"

root=$(pwd)
out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/timing"
mkdir -p "$out/timing"

cores=$(nproc)
[ "$cores" -gt 3 ] && cores=3

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp

(cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$cores") \
  > "$out/flow.log" 2>&1 || { tail -30 "$out/flow.log"; die "the flow failed, see $out/flow.log"; }

results=$out/results/ihp-sg13g2/trim_search/base
logs=$out/logs/ihp-sg13g2/trim_search/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

metric() {
  python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))[sys.argv[2]])' "$1" "$2" ||
    die "no $2 in $1"
}

# detailed routing's DRC errors and antenna violations together
drc=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
antenna=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets)
echo "route_violations = $((drc + antenna))"

# one session for each corner, with only that corner's Liberty
electrical=0
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef CORNER_LIBS=$lib \
    FLOW_SDC=$root/flow/constraint.sdc CORNER_NAME=$corner REPORT_DIR=$out/timing \
    openroad -no_init -exit -threads 1 "$root/flow/timing.tcl" > "$out/timing/$corner.log" 2>&1 ||
    { cat "$out/timing/$corner.log"; die "timing at $corner failed"; }
  for check in setup hold; do
    grep -E "^${check}_slack_${corner}_ns = -?[0-9.]+$" "$out/timing/$corner.log" ||
      { cat "$out/timing/$corner.log"; die "no $check slack at $corner"; }
  done
  [ -f "$out/timing/electrical_$corner.rpt" ] || die "no electrical report at $corner"
  for check in slew capacitance fanout; do
    line=$(grep -E "^${check}_violators_${corner} = [0-9]+$" "$out/timing/$corner.log") ||
      { cat "$out/timing/$corner.log"; die "no $check violators at $corner"; }
    echo "$line"
    electrical=$((electrical + ${line##* }))
  done
done
echo "electrical_violators = $electrical"

# standard cells without fill
area=$(metric "$logs/6_report.json" finish__design__instance__area__stdcell)
cells=$(metric "$logs/6_report.json" finish__design__instance__count__stdcell)
echo "area_um2 = $area"
echo "cell_count = $cells"
