#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work="${1:-build/flow}"
flow_make=(make -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile"
           DESIGN_CONFIG=flow/config.mk WORK_HOME="$work")

# TOOLS
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
test -d "${PDK_ROOT:?PDK_ROOT is not set}/sky130A" || { echo "missing kit: $PDK_ROOT/sky130A" >&2; exit 1; }

# FLOW
# Start from empty folders, since make would keep stages older than a changed config.mk.
# Yosys's abc can hang where TERM is unset and TMPDIR is long.
rm -rf "$work"/{logs,objects,reports,results} "$work"/{flow,checks}.log
mkdir -p "$work"
export TMPDIR=/tmp
if ! "${flow_make[@]}" finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
fi

# CHECKS
"${flow_make[@]}" run RUN_SCRIPT=flow/final_checks.tcl RUN_LOG_NAME_STEM=6_final_checks \
  > "$work/checks.log" 2>&1 || { tail -30 "$work/checks.log" >&2; exit 1; }

# FIGURES
reports="$("${flow_make[@]}" -s print-REPORTS_DIR | sed -n 's/^REPORTS_DIR: //p')"
python3 flow/read_reports.py "$reports"
