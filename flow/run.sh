#!/usr/bin/env bash
# Gated counter through the ORFS flow
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="$root/build/flow"
cores="${NUM_CORES:-2}"

# Check the tools and the kit
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
  echo "error: FLOW_HOME must point at the ORFS flow folder (now '${FLOW_HOME:-}')" >&2
  exit 1
fi
if [ ! -d "${PDK_ROOT:-}/ihp-sg13g2" ]; then
  echo "error: PDK_ROOT must point at the folder that holds ihp-sg13g2 (now '${PDK_ROOT:-}')" >&2
  exit 1
fi
if [[ ! "$cores" =~ ^[1-9][0-9]*$ ]]; then
  echo "error: NUM_CORES must be a whole number of cores (now '$cores')" >&2
  exit 1
fi
for tool in make yosys openroad klayout; do
  command -v "$tool" > /dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done

# Start from an empty work folder, so that no stage is reused from an older netlist
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run synthesis to the final reports and the GDS
echo "flow: gated_counter on ihp-sg13g2 in $work with $cores cores"
make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish
echo "flow: finished"
