#!/usr/bin/env bash
# Runs latch_sources.sp at tt, 27 C in a run folder, on the netlists of a build folder.
# usage: run_latch_sources.sh [RUN_DIR] [NETLIST_DIR]   (defaults: build/checks/latch_sources, build/netlist)
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
run=${1:-$here/../../build/checks/latch_sources}
netlists=$(cd "${2:-$here/../../build/netlist}" && pwd)
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
mkdir -p "$run"
echo ".lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt" > "$run/models.spice"
sed "s#\.\./\.\./\.\./build/netlist/#$netlists/#" "$here/latch_sources.sp" > "$run/latch_sources.sp"
cd "$run"
ngspice -b latch_sources.sp > latch_sources.log 2>&1
grep -E "^(split|joined)_[a-z_]+ = " latch_sources.log
