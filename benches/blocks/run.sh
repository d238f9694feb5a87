#!/bin/sh
# Run one block bench at one corner: sh benches/blocks/run.sh DECK CORNER (tt, slow, fast or a crossing:
# slowcold, fasthot, slowbcs, fastwcs)
set -eu

deck=$1
corner=$2
root=$(cd "$(dirname "$0")/../.." && pwd)
netlists=${NETLISTS:-$root/build/xschem}
run=${RUN_DIR:-$root/build/blocks/$deck/$corner}

sh "$root/benches/header.sh" "$corner" > /dev/null

mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"

# HEADER AND NETLISTS
{
    head -n 1 "$root/benches/blocks/$deck.sp"
    sh "$root/benches/header.sh" "$corner"
    echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    for netlist in "$netlists"/*.spice; do
        echo ".include $netlist"
    done
    tail -n +2 "$root/benches/blocks/$deck.sp"
} > "$run/run.sp"

cd "$run"
/usr/bin/time -o cpu.txt -f "%U %S" env PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1 || { tail -n 20 run.log; exit 1; }
grep -E '^[a-z_0-9]+ *= ' run.log || true
awk '{ printf "cpu_s = %.1f\n", $1 + $2 }' cpu.txt
