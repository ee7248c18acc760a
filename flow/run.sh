#!/usr/bin/env bash
# menca_seq through the stock OpenROAD flow into OUTDIR
set -euo pipefail

out=$(realpath -m "${1:?usage: flow/run.sh OUTDIR}")
here=$(cd "$(dirname "$0")" && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp
# every run starts clean, because the flow's own dependencies miss a changed SDC or setting
rm -rf "$out"/{logs,objects,reports,results}
mkdir -p "$out"

start=$(date +%s)
# the flow's make runs alone: under a parallel make (make -j) its steps raced and it stopped
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" NUM_CORES=2 finish \
    > "$out/flow.log" 2>&1; then
    tail -40 "$out/flow.log" >&2
    echo "flow failed, log in $out/flow.log" >&2
    exit 1
fi
echo "flow_seconds = $(( $(date +%s) - start ))"
