#!/usr/bin/env bash
# Logic unit testbenches

set -u -o pipefail
cd "$(dirname "$0")/../.."

simulators=${RTL_SIMULATORS:-icarus verilator}
benches=(tb_freq_counter tb_regs tb_trim_search tb_lock_detect tb_monitor tb_lor_detect tb_pull_in tb_pull_in_loop tb_band_search tb_holdover tb_mdll_logic)
sources=(rtl/*.sv)
build=build/rtl
passed=0
failed=0
mkdir -p "$build"

# Build one bench, then run it with its output shown
run_bench() {
  local simulator=$1 bench=$2
  local log=$build/$bench.$simulator.log
  case $simulator in
    icarus)
      iverilog -g2012 -Wall -Wno-timescale -I tests/rtl -o "$build/$bench.vvp" -s "$bench" \
        "tests/rtl/$bench.sv" "${sources[@]}" > "$log" 2>&1 || return 1
      vvp -n "$build/$bench.vvp" | tee -a "$log" || return 1
      ;;
    verilator)
      verilator --binary --timing -Wno-fatal --timescale 1ns/1ps --build-jobs 2 -Itests/rtl \
        --Mdir "$build/$bench.obj" --top-module "$bench" \
        "tests/rtl/$bench.sv" "${sources[@]}" > "$log" 2>&1 || return 1
      "$build/$bench.obj/V$bench" | tee -a "$log" || return 1
      ;;
    *)
      echo "unknown simulator $simulator" | tee "$log"
      return 1
      ;;
  esac
  grep -q "^$bench PASSED" "$log"
}

for simulator in $simulators; do
  for bench in "${benches[@]}"; do
    echo "== $bench on $simulator"
    if run_bench "$simulator" "$bench"; then
      passed=$((passed + 1))
    else
      echo "== $bench on $simulator FAILED (log in $build/$bench.$simulator.log)"
      tail -n 20 "$build/$bench.$simulator.log"
      failed=$((failed + 1))
    fi
  done
done

echo "rtl: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
