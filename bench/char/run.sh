#!/usr/bin/env bash
# usage: bench/char/run.sh DECK CORNER FOLDER   (CORNER: tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold)
set -euo pipefail
deck=$1 corner=$2 folder=$3
root=$(cd "$(dirname "$0")/../.." && pwd)
case $corner in
    tt) mos=mos_tt cap=cap_typ res=res_typ vdd=1.2 vpa=0.80 temp=27 ;;
    ss_hot) mos=mos_ss cap=cap_wcs res=res_wcs vdd=1.08 vpa=0.76 temp=85 ;;
    ss_hot_bcs) mos=mos_ss cap=cap_bcs res=res_bcs vdd=1.08 vpa=0.76 temp=85 ;;
    ss_cold) mos=mos_ss cap=cap_wcs res=res_wcs vdd=1.08 vpa=0.76 temp=0 ;;
    ff_cold) mos=mos_ff cap=cap_bcs res=res_bcs vdd=1.32 vpa=0.84 temp=0 ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
mkdir -p "$folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
sed -e "s/mos_tt/$mos/g; s/cap_typ/$cap/; s/res_typ/$res/" \
    -e "s/^.param vdd=1.2 vpa=0.8/.param vdd=$vdd vpa=$vpa/" \
    -e "s#^.include spice/#.include $root/spice/#" \
    -e "s/^.end$/.temp $temp\n.end/" "$root/$deck" > "$folder/run.sp"
cd "$folder" && PDK=ihp-sg13g2 ngspice -b run.sp 2>&1 | grep -E '^[a-z_]+ = '
