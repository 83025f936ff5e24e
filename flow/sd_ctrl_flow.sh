#!/usr/bin/env bash
# ==============================================================================
# sd_ctrl_flow.sh      sd_ctrl through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME is not set}"
work=build/flow
rm -rf "$work"
mkdir -p "$work"

# abc hangs with TERM unset or a long TMPDIR
export TMPDIR=/tmp TERM=${TERM:-xterm}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# One thread keeps the run repeatable. The detailed router's net order stays
# fixed (OR_SEED unset), and no other step draws random numbers.

started=$(date +%s)
status=0
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/$work" \
    NUM_CORES=1 > "$work/flow.log" 2>&1 || status=$?
elapsed=$(( $(date +%s) - started ))
echo "flow time $elapsed s, exit $status" >> "$work/flow.log"

if [ "$status" -ne 0 ]; then
  echo "error: the OpenROAD flow stopped with exit $status after $elapsed s, see $work/flow.log" >&2
  exit 1
fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

exec python3 flow/flow_report.py "$work"
