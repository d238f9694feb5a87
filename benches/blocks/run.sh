#!/bin/sh
# Run one block bench at one corner: sh benches/blocks/run.sh DECK CORNER (tt, slow, fast, slowcold or fasthot)
set -eu

deck=$1
corner=$2
root=$(cd "$(dirname "$0")/../.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
netlists=${NETLISTS:-$root/build/xschem}
run=${RUN_DIR:-$root/build/blocks/$deck/$corner}

case $corner in
    tt)   mos=mos_tt; res=res_typ; cap=cap_typ; hbt=hbt_typ; dio=dio_tt; temp=27;  vdd=2.5;   vdig=1.2 ;;
    slow) mos=mos_ss; res=res_wcs; cap=cap_wcs; hbt=hbt_wcs; dio=dio_ss; temp=125; vdd=2.375; vdig=1.14 ;;
    fast) mos=mos_ff; res=res_bcs; cap=cap_bcs; hbt=hbt_bcs; dio=dio_ff; temp=-40; vdd=2.625; vdig=1.26 ;;
    slowcold) mos=mos_ss; res=res_wcs; cap=cap_wcs; hbt=hbt_wcs; dio=dio_ss; temp=-40; vdd=2.375; vdig=1.14 ;;
    fasthot)  mos=mos_ff; res=res_bcs; cap=cap_bcs; hbt=hbt_bcs; dio=dio_ff; temp=125; vdd=2.375; vdig=1.14 ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"

# HEADER AND NETLISTS
{
    head -n 1 "$root/benches/blocks/$deck.sp"
    echo ".lib $models/cornerMOSlv.lib $mos"
    echo ".lib $models/cornerMOShv.lib $mos"
    echo ".lib $models/cornerRES.lib $res"
    echo ".lib $models/cornerCAP.lib $cap"
    echo ".lib $models/cornerHBT.lib $hbt"
    echo ".lib $models/cornerDIO.lib $dio"
    echo ".option seed=1"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    echo ".param vdig=$vdig"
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
