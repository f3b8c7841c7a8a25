#!/bin/bash
# Sign-off of every configuration, side by side under one job limit
set -u
cd "$(dirname "$0")/.."

jobs=${JOBS:-$(nproc)}
# Give the whole macro's configuration, the longest chain, all but two cores
# and run the drawn blocks' configurations one after another on the rest.
if [ "$jobs" -gt 3 ]; then macro_jobs=$((jobs - 2)); else macro_jobs=1; fi
block_jobs=$((jobs - macro_jobs)); [ "$block_jobs" -ge 1 ] || block_jobs=1
blocks="column row_decoder replica_column timing"
logs=build/signoff_logs
rm -rf "$logs"; mkdir -p "$logs"

# Start the macro first, then the blocks' lane
echo "signoff_all: fusret on $macro_jobs cores, then $blocks on $block_jobs, side by side"
( signoff run -j "$macro_jobs" signoff/fusret.toml > "$logs/fusret.log" 2>&1; echo $? > "$logs/fusret.rc" ) &
( for name in $blocks; do
    signoff run -j "$block_jobs" "signoff/$name.toml" > "$logs/$name.log" 2>&1; echo $? > "$logs/$name.rc"
    echo "signoff_all: $name ended: $(tail -n 1 "$logs/$name.log")"
  done ) &
wait

# Print every run and its verdict
status=0
for name in fusret $blocks; do
  echo "===== signoff run signoff/$name.toml"
  cat "$logs/$name.log"
  rc=$(cat "$logs/$name.rc" 2>/dev/null || echo missing)
  [ "$rc" = 0 ] || status=1
done
echo "===== verdicts"
for name in fusret $blocks; do
  echo "$name: $(tail -n 1 "$logs/$name.log") (exit $(cat "$logs/$name.rc" 2>/dev/null || echo missing))"
done
exit $status
