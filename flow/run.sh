#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
part=sky130hd/sylis_seq/base
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

rm -rf "$work"
mkdir -p "$work"

# the stock DRC deck asks for four threads
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
grep -q '^threads(1)$' "$work/sky130hd.lydrc" || { echo "DRC deck has no threads line to set" >&2; exit 1; }

# one thread, since signoff keeps a simulation on every other core
if ! make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" finish drc > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi

exec python3 "$root/scripts/flow_reports.py" \
  "$work/reports/$part/6_corner_slack.rpt" \
  "$work/logs/$part/5_2_route.json" \
  "$work/reports/$part/6_drc.lyrdb"
