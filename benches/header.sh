#!/bin/sh
# Header of a deck run outside signoff at a corner: sh benches/header.sh CORNER
set -eu

corner=$1
root=$(cd "$(dirname "$0")/.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

# CORNERS
# The same corners and corner_id as the signoff configurations (tt, slow and fast in the limits file,
# the crossings in benches/crossings.toml).
case $corner in
    tt)       id=0; mos=mos_tt; res=res_typ; cap=cap_typ; hbt=hbt_typ; dio=dio_tt; temp=27;  vdd=2.5;   vdig=1.2 ;;
    slow)     id=1; mos=mos_ss; res=res_wcs; cap=cap_wcs; hbt=hbt_wcs; dio=dio_ss; temp=125; vdd=2.375; vdig=1.14 ;;
    fast)     id=2; mos=mos_ff; res=res_bcs; cap=cap_bcs; hbt=hbt_bcs; dio=dio_ff; temp=-40; vdd=2.625; vdig=1.26 ;;
    slowcold) id=3; mos=mos_ss; res=res_wcs; cap=cap_wcs; hbt=hbt_wcs; dio=dio_ss; temp=-40; vdd=2.375; vdig=1.14 ;;
    fasthot)  id=4; mos=mos_ff; res=res_bcs; cap=cap_bcs; hbt=hbt_bcs; dio=dio_ff; temp=125; vdd=2.375; vdig=1.14 ;;
    slowbcs)  id=5; mos=mos_ss; res=res_bcs; cap=cap_bcs; hbt=hbt_wcs; dio=dio_ss; temp=125; vdd=2.375; vdig=1.14 ;;
    fastwcs)  id=6; mos=mos_ff; res=res_wcs; cap=cap_wcs; hbt=hbt_bcs; dio=dio_ff; temp=-40; vdd=2.625; vdig=1.26 ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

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
echo ".param corner_id=$id"
echo ".include $root/spice/presets.sp"
