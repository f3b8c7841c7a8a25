#!/usr/bin/env bash
# fusret set-up
set -euo pipefail

# Python packages the scripts and tests import
echo "setup: python packages"
python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy pytest matplotlib gdstk

# Tools the build and benches call; they come with the machine image
echo "setup: tools"
missing=0
for tool in ngspice yosys iverilog vvp signoff make; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool not found" >&2
    missing=1
  fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
  echo "setup: the ihp-sg13g2 kit is not under PDK_ROOT" >&2
  missing=1
fi
exit $missing
