#!/usr/bin/env bash
# The calibration controller through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, platform
# sky130hd, settings in flow/pucram_cal.mk and flow/pucram_cal.sdc): synthesis to the routed,
# extracted design and its GDS (make finish), then the flow's KLayout DRC (make drc). One thread
# (the DRC deck from a run-time copy with threads(1)), all in one run folder: $SIGNOFF_DIR under
# signoff, else build/flow. Prints slack_ns and violations from the flow's reports (measure/flow.py).
# Exits non-zero if a tool, a stage or a report is missing.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set}"
for tool in yosys openroad klayout make python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

# a fresh run: nothing left from an earlier one in this folder
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/flow.log"

deck=$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc
sed 's/^threads(4)$/threads(1)/' "$deck" > "$run/sky130hd_drc.lydrc"
grep -q '^threads(1)$' "$run/sky130hd_drc.lydrc" || { echo "flow: $deck sets no threads(4) to replace" >&2; exit 1; }

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/pucram_cal.mk" PUCRAM_ROOT="$root"
      WORK_HOME="$run" NUM_CORES=1)
if ! "${orfs[@]}" finish > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  echo "flow: make finish failed (log: $run/flow.log)" >&2
  exit 1
fi
if ! "${orfs[@]}" KLAYOUT_DRC_FILE="$run/sky130hd_drc.lydrc" drc >> "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  echo "flow: make drc failed (log: $run/flow.log)" >&2
  exit 1
fi

python3 "$root/measure/flow.py" "$run"
