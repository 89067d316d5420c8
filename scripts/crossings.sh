#!/usr/bin/env bash
# Block benches at the crossings
set -uo pipefail
cd "$(dirname "$0")/.."
export PYTHONPATH=$PWD/python MDLL_WORKERS=1

names=${CROSSINGS:-"slow_cold fast_hot_low slow_passives_low fast_passives_high"}
mkdir -p build/runs

# run one crossing: the blocks bench, then the divider, buffer and bias decks
run_crossing() {
  local name=$1 folder=build/runs/crossing-$1 status=0
  rm -rf "$folder" && mkdir -p "$folder"
  echo "crossing $name: started $(date +%T)"
  SIGNOFF_DIR=$PWD/$folder/blocks MDLL_CORNER=$name python3 benches/mdll_bench.py blocks \
    > "$folder/blocks.log" 2>&1 || status=1
  for deck in dividers outbuf bias; do
    python3 -m mdll.sim benches/decks/$deck.sp --corner "$name" --folder "$folder/$deck" \
      > "$folder/$deck.log" 2>&1 || status=1
  done
  echo "$status" > "$folder/status"
  echo "crossing $name: finished $(date +%T), status $status"
}

# run two crossings at a time
set -- $names
while [ $# -gt 0 ]; do
  run_crossing "$1" &
  [ $# -gt 1 ] && run_crossing "$2" &
  wait
  shift; [ $# -gt 0 ] && shift
done

# print the figures and every failure
failed=0
for name in $names; do
  folder=build/runs/crossing-$name
  echo "== $name (status $(cat $folder/status))"
  cat "$folder"/*.log | grep -E "^[a-z0-9_]+ = |failed|Error|error" | sort -u
  [ "$(cat $folder/status)" = 0 ] || failed=1
done
exit $failed
