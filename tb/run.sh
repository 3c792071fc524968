#!/bin/sh
# Trim search benches in Icarus, from the project root
set -eu

out=${SIGNOFF_DIR:-build/logic}
model=model/mixer_model.sv
detector=model/detector_model.sv
params_dir=${MODEL_PARAMS:-tests/cases/model}
detector_dir=${DETECTOR_PARAMS:-tests/cases/detector}

die() {
  echo "tb/run.sh: $*" >&2
  exit 1
}

[ -f rtl/trim_search.sv ] || die "run from the project root"
[ -f "$model" ] || die "no model at $model"
[ -f "$detector" ] || die "no detector stage at $detector"
mkdir -p "$out"

# compile into $1.vvp, then run; the log is $1.log
simulate() {
  target=$1
  shift
  iverilog -g2012 -o "$target.vvp" "$@" > "$target.compile.log" 2>&1 ||
    { cat "$target.compile.log" >&2; die "$(basename "$target"): compile failed"; }
  vvp -n "$target.vvp" > "$target.log" 2>&1 ||
    { cat "$target.log"; die "$(basename "$target"): simulation failed"; }
}

absolute() {
  echo "$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"
}

# a number for a macro
number() {
  case $1 in
    '' | *[!0-9.eE+-]*) die "not a number: $1" ;;
  esac
}

# user and system time of every process that this script waited for
cpu_seconds() {
  times > "$out/times.txt"
  awk 'NR == 2 {
    total = 0
    for (k = 1; k <= 2; k++) {
      split($k, part, "m")
      total += part[1] * 60 + part[2]
    }
    printf "cpu_seconds = %.1f\n", total
  }' "$out/times.txt"
}

# a figure the log must hold exactly once
require() {
  count=$(grep -c -E "^$1 = -?[0-9.]+$" "$2" || true)
  [ "$count" = 1 ] || die "$1 printed $count times in $2"
}

search() {
  # one line per parameter file, with the corners' offsets or a mismatch sample's own fit
  cases=$out/search_cases.svh
  index=0
  first=0
  : > "$cases.body"
  for file in "$params_dir"/*.params; do
    [ -f "$file" ] || die "no parameter files in $params_dir"
    path=$(absolute "$file")
    case $(basename "$file") in
      *sample*) kind=SAMPLE ;;
      *) kind=CORNER ;;
    esac
    # a sample reads the detector stage of its corner
    corner=$(basename "$file" .params)
    corner=${corner%%_*}
    [ -f "$detector_dir/$corner.params" ] || die "no detector stage for $corner in $detector_dir"
    stage=$(absolute "$detector_dir/$corner.params")
    echo "\`SEARCH_$kind($index, $first, \"$path\", \"$stage\")" >> "$cases.body"
    index=$((index + 1))
    first="$first + ${kind}_CASES"
  done
  { echo "localparam int CASES = $first;"; cat "$cases.body"; } > "$cases"
  rm -f "$cases.body"

  simulate "$out/search_tb" -I "$out" rtl/trim_search.sv "$model" "$detector" \
    tb/power_detector.sv tb/search_case.sv tb/search_tb.sv
  cat "$out/search_tb.log"
  simulate "$out/reset_tb" rtl/trim_search.sv tb/power_detector.sv tb/reset_tb.sv
  cat "$out/reset_tb.log"
  cpu_seconds
  require failures "$out/search_tb.log"
  require unknown_outputs "$out/reset_tb.log"
  require surviving_outputs "$out/reset_tb.log"
}

run() {
  [ $# -ge 1 ] && [ -f "$1" ] || die "usage: tb/run.sh run FILE [GAIN_DB PHASE_DEG]"
  path=$(absolute "$1")
  gain=${2:-0.0}
  phase=${3:-0.0}
  number "$gain"
  number "$phase"
  dir=$out/run_$(basename "$1" .params)
  mkdir -p "$dir"
  simulate "$dir/search_run" "-DSEARCH_PARAMS=\"$path\"" "-DQ_GAIN_OFFSET_DB=$gain" \
    "-DQ_PHASE_OFFSET_DEG=$phase" rtl/trim_search.sv "$model" \
    tb/power_detector.sv tb/search_case.sv tb/search_run.sv
  cat "$dir/search_run.log"
  for name in phase_code gain_code readings predicted_rejection_db \
              best_phase_code best_gain_code best_rejection_db; do
    require "$name" "$dir/search_run.log"
  done
}

# one detector-mode search on a model and a detector stage
detector_run() {
  [ $# -ge 2 ] && [ -f "$1" ] && [ -f "$2" ] ||
    die "usage: tb/run.sh detector MODEL_FILE DETECTOR_FILE [GAIN_DB PHASE_DEG [CLOCK_DEG]]"
  path=$(absolute "$1")
  stage=$(absolute "$2")
  gain=${3:-0.0}
  phase=${4:-0.0}
  clock=${5:-0.0}
  number "$gain"
  number "$phase"
  number "$clock"
  dir=$out/detector_$(basename "$1" .params)
  mkdir -p "$dir"
  simulate "$dir/search_run" "-DSEARCH_PARAMS=\"$path\"" "-DDETECTOR_PARAMS=\"$stage\"" \
    "-DQ_GAIN_OFFSET_DB=$gain" "-DQ_PHASE_OFFSET_DEG=$phase" "-DCLOCK_PHASE_DEG=$clock" \
    rtl/trim_search.sv "$model" "$detector" tb/power_detector.sv tb/search_case.sv \
    tb/search_run.sv
  cat "$dir/search_run.log"
  for name in phase_code gain_code readings predicted_rejection_db \
              best_phase_code best_gain_code best_rejection_db; do
    require "$name" "$dir/search_run.log"
  done
}

command=${1:-}
[ $# -gt 0 ] && shift
case $command in
  search) search ;;
  run) run "$@" ;;
  detector) detector_run "$@" ;;
  *) die "usage: tb/run.sh search | run FILE [GAIN_DB PHASE_DEG] | detector MODEL_FILE DETECTOR_FILE [GAIN_DB PHASE_DEG [CLOCK_DEG]]" ;;
esac
