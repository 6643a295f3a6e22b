#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=${FLOW_WORK:-$root/build/flow}

: "${FLOW_HOME:?FLOW_HOME must name the stock OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
for lib in ss_100C_1v60 ff_n40C_1v95; do
  test -f "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$lib.lib" ||
    { echo "run.sh: no $lib Liberty under $PDK_ROOT" >&2; exit 1; }
done

# Yosys's abc hangs with TERM unset or dumb and with a long TMPDIR
export TMPDIR=/tmp
if [ -z "${TERM:-}" ] || [ "$TERM" = dumb ]; then
  export TERM=xterm
fi

# a fresh work folder, so no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# The flow is run from its own work folder, because the final extraction writes a scratch
# file in the current folder.
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" "$@" > "$work/flow.log" 2>&1 ||
  { echo "run.sh: the flow failed, see $work/flow.log" >&2; tail -n 40 "$work/flow.log" >&2; exit 1; }
echo "run.sh: flow done in $(( $(date +%s) - start )) s, work in $work"
