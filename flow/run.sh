#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=1 "$@"
}

setting() {
  orfs -s "print-$1" | sed -n "s/^$1: //p"
}

# every run starts clean, because the flow does not track its configuration
rm -rf "$work"/{logs,objects,reports,results,sta}

# the flow writes scratch files into the folder it runs in
cd "$work"
orfs

# worst slack with one corner's Liberty loaded: setup at slow, hold at fast
mkdir -p "$work/sta"
for corner in slow fast; do
  SLACK_CORNER=$corner \
  SLACK_LIBERTY=$(setting "${corner^^}_LIB_FILES") \
  SLACK_RESULTS=$(setting RESULTS_DIR) \
  SLACK_DIR=$work/sta \
  LOGIC_SDC=$(setting SDC_FILE) \
    openroad -no_init -no_splash -threads 1 -exit "$here/slack.tcl" >"$work/sta/$corner.log" 2>&1
done
