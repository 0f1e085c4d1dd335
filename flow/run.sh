#!/usr/bin/env bash
# The logic through the kit's stock OpenROAD flow; work, logs and results go to build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

rtl=$(make -s --no-print-directory -C "$root" -f rtl/rtl.mk \
  --eval 'flow-rtl: ; @echo $(RTL_SOURCES)' flow-rtl)

# ORFS remakes only the steps whose inputs changed; `make flow` starts from scratch.
mkdir -p "$work"

# The flow yields to the transistor benches, which set the length of a signoff run. signoff
# starts it once a corner bench has finished, so it ends last unless it takes every core.
nice -n 10 make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FUNDAX_RTL="$rtl" \
  NUM_CORES="${FLOW_CORES:-8}" finish 2>&1 | tee "$work/flow.log"

# ASAP7 steps can stop with exit code 0, so the logs are searched as well.
logs=$work/logs/asap7/pll_ctrl/base
if grep -l -E '^\[?ERROR|^Error:' "$logs"/*.log; then
  echo "flow: errors in the logs above" >&2
  exit 1
fi
test -s "$work/results/asap7/pll_ctrl/base/6_final.odb" || { echo "flow: no 6_final.odb" >&2; exit 1; }
