#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : control block through the kit's stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
work="$PWD/build/flow"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work")

setting() {
    "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}

# ---- Flow -------------------------------------------------------------------

# A fresh tree every run, so that no stage is taken from an older one
rm -rf "$work"
mkdir -p "$work"
"${orfs[@]}"

results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)

# ---- DRC --------------------------------------------------------------------

# The kit's deck runs with its density rules off. They hold for a whole chip
# after fill, and no block of this size can meet them alone.
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
    -rd densityRules=false -r "$(setting KLAYOUT_DRC_FILE)" > "$reports/6_drc.log"

# ---- Slack at each corner ---------------------------------------------------

for corner in slow fast; do
    ODB="$results/6_final.odb" SDC="$results/6_final.sdc" SPEF="$results/6_final.spef" \
    LIB="$(setting "${corner^^}_LIB_FILES")" \
        openroad -exit -no_init -threads 1 flow/slack.tcl > "$reports/slack_$corner.log"
done
