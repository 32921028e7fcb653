#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SAVREL_FLOW_DIR:-$root/build/flow}")
threads=${SAVREL_FLOW_THREADS:-4}
: "${FLOW_HOME:?FLOW_HOME must point to the ORFS flow directory}"
: "${PDK_ROOT:?PDK_ROOT must point to the PDK}"

# RTL list of the project's Makefile, as absolute paths
rtl=""
for file in $(make -s --no-print-directory -C "$root" rtl-list); do
  rtl="$rtl $root/$file"
done

# Every ORFS folder goes under the work folder, and the flow starts there because some steps
# write into the current directory.
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$threads" SAVREL_RTL="${rtl# }" \
  "$work/logs/sky130hd/savrel_byte/base/6_report.log"
