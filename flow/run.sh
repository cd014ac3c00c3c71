#!/bin/bash
# ------------------------------------------------------------------------------
# flow/run.sh    ORFS asap7 flow of bbpll_ctrl
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}

# Make runs in the work folder, because OpenROAD leaves scratch files in
# its current folder and the flow's own folder must stay untouched. Signoff
# starts the flow after every analog bench, so it runs on four threads to
# end inside CI's wall time.
mkdir -p "$work"
cd "$work"
exec make -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=4 "$@"
