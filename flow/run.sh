#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh  stock ORFS flow and the kit's fill on the control logic
# ----------------------------------------------------------------------------

# sh flow/run.sh RUN_FOLDER [make targets]

set -e
here=$(cd "$(dirname "$0")" && pwd)
work=${1:?usage: run.sh RUN_FOLDER [targets]}
shift
mkdir -p "$work"
work=$(cd "$work" && pwd)

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
     NUM_CORES="$(nproc)" "$@"

# fill of the final layout, unless only earlier stages were asked for
final="$work/results/ihp-sg13g2/dolac_logic/base/6_final.gds"
if [ $# -eq 0 ] || [ -f "$final" ]; then
    PDK=ihp-sg13g2 KLAYOUT_PATH="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout" \
        klayout -n sg13g2 -zz -r "$here/fill.py" \
        -rd output="$work/dolac_logic_filled.gds" "$final"
fi
