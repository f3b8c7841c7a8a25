#!/bin/bash
# Sign-off of every configuration, side by side
set -u
cd "$(dirname "$0")/.."

jobs=${JOBS:-$(nproc)}
# The whole macro's configuration, the longest chain, takes every core, and the
# drawn blocks' configurations run one after another beside it as one more
# process, which ends well before the macro. At a lower priority that process
# got no core until the macro had finished, and in fixed shares a two-core
# machine would run the macro's 170 CPU-minutes on one core.
blocks="column row_decoder replica_column timing"
logs=build/signoff_logs
rm -rf "$logs"; mkdir -p "$logs"

# Start the macro first, then the blocks' lane
echo "signoff_all: fusret on $jobs cores, beside it $blocks one after another on one, side by side"
( signoff run -j "$jobs" signoff/fusret.toml > "$logs/fusret.log" 2>&1; echo $? > "$logs/fusret.rc" ) &
( for name in $blocks; do
    signoff run -j 1 "signoff/$name.toml" > "$logs/$name.log" 2>&1; echo $? > "$logs/$name.rc"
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
