#!/usr/bin/env bash
# Tuning range at every crossing of supply and temperature
set -uo pipefail
cd "$(dirname "$0")/.."
export PYTHONPATH=$PWD/python MDLL_WORKERS=1

corners=${RANGE_CORNERS:-"typical slow fast"}
supplies=${RANGE_SUPPLIES:-"1.71 1.8 1.89"}
temperatures=${RANGE_TEMPERATURES:-"-40 25 125"}
jobs=${RANGE_JOBS:-4}
top=build/runs/range
rm -rf "$top" && mkdir -p "$top"

# run one crossing: the ring's bands at both ends of the control window
run_one() {
  local corner=$1 vdd=$2 temp=$3 name="$1_$2_$3"
  SIGNOFF_DIR=$PWD/$top/$name MDLL_CORNER=$corner SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp \
    python3 benches/mdll_bench.py range > "$top/$name.log" 2>&1
  echo "$?" > "$top/$name.status"
  echo "crossing $name: finished $(date +%T), status $(cat "$top/$name.status")"
}
export -f run_one
export top

# run the crossings a few at a time
for corner in $corners; do for vdd in $supplies; do for temp in $temperatures; do
  echo "$corner $vdd $temp"
done; done; done | xargs -P "$jobs" -L 1 bash -c 'run_one "$@"' _

# print the figures against row 1 and every failure
failed=0
printf "%-20s %10s %10s %10s\n" crossing low_mhz high_mhz overlap_pct
for log in "$top"/*.log; do
  name=$(basename "$log" .log)
  low=$(sed -n 's/^band_low_mhz = //p' "$log")
  high=$(sed -n 's/^band_high_mhz = //p' "$log")
  overlap=$(sed -n 's/^band_overlap_pct = //p' "$log")
  printf "%-20s %10s %10s %10s\n" "$name" "${low:-none}" "${high:-none}" "${overlap:-none}"
  if [ "$(cat "$top/$name.status")" != 0 ] || [ -z "$low" ] || [ -z "$high" ] || [ -z "$overlap" ]; then
    echo "  $name failed: $(grep -m1 'failed' "$log")"
    failed=1
  elif awk -v low="$low" -v high="$high" -v overlap="$overlap" \
      'BEGIN { exit !(low > 600 || high < 760 || overlap < 15) }'; then
    echo "  $name misses row 1 (band 0 at 0.5 V at most 600 MHz, band 7 at 1.2 V at least 760 MHz, overlap at least 15 %)"
    failed=1
  fi
done
exit $failed
