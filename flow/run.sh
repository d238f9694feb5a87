#!/bin/sh
set -e

project=$(pwd)
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")/run
results=$out/results/ihp-sg13g2/txpll_logic/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib
drc=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

[ -d "$FLOW_HOME" ] || { echo "no OpenROAD flow at FLOW_HOME" >&2; exit 1; }
rm -rf "$out"
mkdir -p "$out"

# FLOW
# One thread keeps the router's CPU within the flow's share.
make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$out" PROJECT_DIR="$project" \
    NUM_CORES=1 finish > "$out/flow.log" 2>&1 || { tail -n 20 "$out/flow.log" >&2; echo "the flow stopped" >&2; exit 1; }

# TIMING
# Each corner is timed in a session of its own, since the flow's metrics give one worst slack over both.
timing() {
    RESULTS_DIR=$results PROJECT_DIR=$project CORNER_LIBS=$libs/$2 \
        openroad -exit -no_init -threads 1 "$project/flow/timing.tcl" > "$out/timing_$1.log" 2>&1
}
timing slow sg13g2_stdcell_slow_1p08V_125C.lib
timing fast sg13g2_stdcell_fast_1p32V_m40C.lib

# DRC AND ANTENNAS ON THE FINAL GDS
# Density is a rule of the whole chip, so this block is checked without it.
$PYTHON_EXE "$drc" --path="$results/6_final.gds" --topcell=txpll_logic --run_dir="$out/drc" --mp=1 \
    --no_density --disable_extra_rules > "$out/drc.log" 2>&1 || true
$PYTHON_EXE "$drc" --path="$results/6_final.gds" --topcell=txpll_logic --run_dir="$out/antenna" --mp=1 \
    --antenna_only > "$out/antenna.log" 2>&1 || true

# FIGURES
PYTHONPATH=$project/python python3 -m filament.flowreport "$out"
