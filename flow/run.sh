#!/bin/bash
# ------------------------------------------------------------------------------
# flow/run.sh    ORFS asap7 flow of bbpll_ctrl
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}

# Make runs in the work folder, because OpenROAD leaves scratch files in
# its current folder and the flow's own folder must stay untouched. Signoff
# starts the flow after every analog bench, so it runs on four threads by
# default to end inside CI's wall time. NUM_CORES in the environment
# overrides that, and a fixed default keeps the flow off the machine's own
# core count. The flow runs at a lower priority than the loop benches
# beside it: its result does not depend on speed and its time-out is the
# widest, while the loop bench's transistor run at tt is CI's longest
# single thread.
cores=${NUM_CORES:-4}
mkdir -p "$work"
cd "$work"
exec nice -n 10 make -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" "$@"
