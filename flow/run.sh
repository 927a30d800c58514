#!/usr/bin/env bash
# SPDX-License-Identifier: Apache-2.0
# The logic (rtl/, top idryx_rx) through the kit's stock OpenROAD flow, platform asap7, from synthesis to
# the routed and reported design: flow/run.sh WORK_DIR [CORES]
#   WORK_DIR  the flow's WORK_HOME (its results, reports and logs; made if missing)
#   CORES     threads for the flow's steps (default 8)
# The design's settings are flow/config.mk and flow/constraint.sdc; the hooks flow/cts_pre.tcl and
# flow/cts_post.tcl carry the word clock over the tree builder, flow/final_report.tcl writes the timing
# at each corner. benches/flow.py reads the result. The stock flow is $FLOW_HOME.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
[ $# -ge 1 ] || { echo "usage: flow/run.sh WORK_DIR [CORES]" >&2; exit 2; }
mkdir -p "$1"
work=$(cd "$1" && pwd)
cores=${2:-8}
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow/run.sh: no stock flow at \$FLOW_HOME" >&2; exit 1; }
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" IDRYX_ROOT="$root" WORK_HOME="$work" \
  NUM_CORES="$cores" finish
