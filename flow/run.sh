#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh    Stock ORFS run of sar_ctrl on sky130hd
#------------------------------------------------------------------------------
set -euo pipefail

flow_dir="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(dirname "$flow_dir")"

fail() { echo "flow: $*" >&2; exit 1; }

#------------------------------------------------------------------------------
# Work folder
#------------------------------------------------------------------------------
# The first argument, else FLOW_WORK, else build/flow
work="$(realpath -m "${1:-${FLOW_WORK:-$root/build/flow}}")"
[[ "$work" != "/" && "$work" != "$root" ]] || fail "$work can't be the work folder"

#------------------------------------------------------------------------------
# Tools and kit
#------------------------------------------------------------------------------
[[ -n "${FLOW_HOME:-}" ]] || fail "FLOW_HOME is not set (the ORFS flow folder, e.g. /opt/orfs/flow)"
[[ -f "$FLOW_HOME/Makefile" ]] || fail "no ORFS Makefile in FLOW_HOME=$FLOW_HOME"
[[ -n "${PDK_ROOT:-}" ]] || fail "PDK_ROOT is not set"
[[ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT=$PDK_ROOT"
[[ -f /opt/signoff/sdc.tcl ]] || fail "/opt/signoff/sdc.tcl, which the SDC sources, does not exist"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done

#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------
# abc hangs on a long TMPDIR
export TMPDIR=/tmp

# Only the folders that ORFS writes are emptied, because the caller chooses
# the work folder.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"
mkdir -p "$work"
echo "flow: running ORFS, log in ${work#"$root"/}/flow.log"
if ! make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "ORFS stopped, see ${work#"$root"/}/flow.log"
fi
echo "flow: done"
