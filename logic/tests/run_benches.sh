#!/bin/bash
# Logic benches: reset test, unit benches, training bench
#
# Usage: logic/tests/run_benches.sh [reset|decoder|prbs|lms|trim|level|search|training|lint|all] ...
# Run from the project root. Builds go to build/logic (or $LOGIC_BUILD).
# Each bench must print its result line; a bench that fails to build, to
# run or to print it fails.
set -u
cd "$(dirname "$0")/../.."
build="${LOGIC_BUILD:-build/logic}"
mkdir -p "$build"

sources=(logic/delquar_lines.sv)
for file in logic/delquar_*.sv; do
  [ "$file" = logic/delquar_lines.sv ] || sources+=("$file")
done

failures=0

# Check the bench log for its result line
check_log() {
  local name="$1" log="$2" status="$3"
  local summary
  summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -1)
  if [ "$status" -ne 0 ] || [ -z "$summary" ] || ! echo "$summary" | grep -q ', 0 failed$'; then
    echo "$name: FAILED (exit $status, ${summary:-no result line})"
    failures=$((failures + 1))
  else
    echo "$name: $summary"
  fi
}

# Compile and run one Icarus bench
icarus_bench() {
  local name="$1"; shift
  local log="$build/$name.log"
  echo "$name: building with Icarus"
  if ! iverilog -g2012 -o "$build/$name.vvp" "$@" > "$build/$name.build.log" 2>&1; then
    cat "$build/$name.build.log"
    echo "$name: FAILED to build"
    failures=$((failures + 1))
    return
  fi
  vvp -n "$build/$name.vvp" | tee "$log"
  check_log "$name" "$log" "${PIPESTATUS[0]}"
}

run_reset() {
  icarus_bench reset_test "${sources[@]}" logic/tests/reset_test.sv
  local log="$build/reset_test.log"
  if ! grep -qE '^reset_unknowns = 0$' "$log"; then
    echo "reset_test: FAILED ($(grep -E '^reset_unknowns = ' "$log" || echo 'no reset_unknowns line'))"
    failures=$((failures + 1))
  fi
}

run_decoder() {
  icarus_bench decoder_bench logic/delquar_lines.sv logic/delquar_decoder.sv logic/tests/decoder_bench.sv
}

run_prbs() {
  icarus_bench prbs_bench logic/delquar_lines.sv logic/delquar_count_ones.sv logic/delquar_aligner.sv \
    logic/delquar_prbs_checker.sv logic/tests/prbs_bench.sv
}

run_lms() {
  icarus_bench lms_bench logic/delquar_lines.sv logic/delquar_count_ones.sv logic/delquar_tap_loop.sv \
    logic/tests/lms_bench.sv
}

run_trim() {
  icarus_bench trim_bench logic/delquar_lines.sv logic/delquar_count_ones.sv logic/delquar_offset_trim.sv \
    logic/tests/trim_bench.sv
}

run_level() {
  icarus_bench level_bench logic/delquar_lines.sv logic/delquar_count_ones.sv logic/delquar_level_loop.sv \
    logic/delquar_thresholds.sv logic/tests/level_bench.sv
}

run_search() {
  icarus_bench search_bench logic/delquar_lines.sv logic/delquar_count_ones.sv logic/delquar_tap_search.sv \
    logic/tests/search_bench.sv
}

# The training bench runs about 40,000 words, so it runs under Verilator
run_training() {
  local log="$build/training_bench.log"
  echo "training_bench: building with Verilator"
  if ! verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module training_bench \
      -Mdir "$build/training_bench" -o training_bench "${sources[@]}" logic/tests/training_bench.sv \
      > "$build/training_bench.build.log" 2>&1; then
    tail -20 "$build/training_bench.build.log"
    echo "training_bench: FAILED to build"
    failures=$((failures + 1))
    return
  fi
  "$build/training_bench/training_bench" | tee "$log"
  check_log training_bench "$log" "${PIPESTATUS[0]}"
}

run_lint() {
  echo "lint: verilator --lint-only -Wall"
  if verilator --lint-only -Wall --top-module delquar_logic "${sources[@]}"; then
    echo "lint: clean"
  else
    echo "lint: FAILED"
    failures=$((failures + 1))
  fi
}

benches=("$@")
[ ${#benches[@]} -eq 0 ] && benches=(all)
for bench in "${benches[@]}"; do
  case "$bench" in
    reset) run_reset ;;
    decoder) run_decoder ;;
    prbs) run_prbs ;;
    lms) run_lms ;;
    trim) run_trim ;;
    level) run_level ;;
    search) run_search ;;
    training) run_training ;;
    lint) run_lint ;;
    all) run_lint; run_reset; run_decoder; run_prbs; run_lms; run_trim; run_level; run_search; run_training ;;
    *) echo "unknown bench $bench"; failures=$((failures + 1)) ;;
  esac
done

echo "logic benches: $failures failed"
[ "$failures" -eq 0 ]
