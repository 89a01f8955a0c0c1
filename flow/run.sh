#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:?usage: flow/run.sh WORK_FOLDER}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK folder}"

# The flow reads its defaults with PyYAML inside a make $(shell), where a failure would pass
# unnoticed and leave the defaults unset.
python3 -c "import yaml" || { echo "flow/run.sh: python3 has no PyYAML module" >&2; exit 1; }

# Start afresh every time, because the flow's make does not rebuild a stage when config.mk
# or a hook changes.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Every result, log and report goes under the work folder, and the kit's folder is never
# written. Four threads leave room for the benches that signoff runs beside the flow.
cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
  FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  KAHLA_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-4}"
