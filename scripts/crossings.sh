#!/usr/bin/env bash
# Corner crossings
# Each block's shortest bench once at the crossings of the specification's ranges,
# outside CI. Figures are printed by signoff sim and kept in build/crossings/.
set -uo pipefail
cd "$(dirname "$0")/.."
config=signoff/fusret.toml
out=build/crossings
jobs=${JOBS:-6}
mkdir -p "$out"
: > "$out/log.txt"
failed=0

run() {
  local bench=$1 corner=$2; shift 2
  local name="${bench}_${corner}_$(echo "$*" | tr ' =' '_-')"
  echo "crossings: $bench at $corner $*" | tee -a "$out/log.txt"
  if ! signoff sim "$config" "$bench" --corner "$corner" "$@" --samples 0 -j "$jobs" \
      --out "$out/$name" 2>&1 | grep -v '^Not a sign-off' | tee -a "$out/log.txt"; then
    failed=1
  fi
}

# Fast and hot at low supply; slow and skewed hot, and at high supply; fast cold
for bench in read_snm bitline sense_offset decoder; do
  for corner in ff fs; do run "$bench" "$corner" --at vdd=1.08 --at temp=85; done
  for corner in ss sf; do
    run "$bench" "$corner" --at temp=85
    run "$bench" "$corner" --at vdd=1.32
  done
  for corner in ff fs; do run "$bench" "$corner" --at temp=0; done
done

# Benches on the retention rail, at both ends of it
for bench in hold_snm retention; do
  for vret in 0.67 0.73; do
    for corner in ff fs; do run "$bench" "$corner" --at vdd=1.08 --at temp=85 --at vret=$vret; done
    for corner in ss sf; do
      run "$bench" "$corner" --at temp=85 --at vret=$vret
      run "$bench" "$corner" --at vdd=1.32 --at vret=$vret
    done
    for corner in ff fs; do run "$bench" "$corner" --at temp=0 --at vret=$vret; done
  done
done

# Whole macro at the two far crossings
run macro ff --at vdd=1.08 --at temp=85
run macro ss --at vdd=1.32 --at temp=0

echo "crossings: log in $out/log.txt"
exit $failed
