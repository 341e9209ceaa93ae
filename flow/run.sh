#!/bin/bash
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must point at the stock OpenROAD flow}"
here=$(cd "$(dirname "$0")" && pwd)
work=${1:?usage: flow/run.sh WORK_FOLDER}
mkdir -p "$work"
export PROJECT_ROOT=$(dirname "$here")
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$(cd "$work" && pwd)" NUM_CORES=2 finish drc
