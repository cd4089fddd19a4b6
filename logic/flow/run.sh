#!/usr/bin/env bash
# ==============================================================================
# run.sh   stock ORFS run of wake_sequencer to the final GDS
# ==============================================================================

set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
targets=("${@:2}")
[ ${#targets[@]} -gt 0 ] || targets=(finish)

: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}"

case "$work/" in
    /opt/*)
        echo "run.sh: the work folder must lie outside /opt" >&2
        exit 2
        ;;
esac

mkdir -p "$work"
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$here/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    "${targets[@]}"
