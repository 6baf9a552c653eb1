#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  Lane logic through the OpenROAD flow
# ---------------------------------------------------------------------------
# Usage: flow/run.sh RUN_FOLDER [MAKE_TARGET ...]

set -euo pipefail

if [ $# -lt 1 ]; then
    echo "usage: $0 RUN_FOLDER [MAKE_TARGET ...]" >&2
    exit 2
fi

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

mkdir -p "$1"
work_home=$(cd "$1" && pwd)
shift

# yosys-abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work_home" \
    "$@"
