#!/usr/bin/env bash
# Usage: bench/char/run_detector.sh RUN_FOLDER [tt|ss_hot|ss_cold|ss_hot_bcs|ff_cold]
set -euo pipefail

folder=${1:?usage: run_detector.sh RUN_FOLDER [CORNER]}
corner=${2:-tt}
root=$(cd "$(dirname "$0")/../.." && pwd)

case $corner in
    tt)      mos=mos_tt res=res_typ cap=cap_typ vdd=1.2  temp=27 ;;
    ss_hot)  mos=mos_ss res=res_wcs cap=cap_wcs vdd=1.08 temp=85 ;;
    ss_cold) mos=mos_ss res=res_wcs cap=cap_wcs vdd=1.08 temp=0 ;;
    ss_hot_bcs) mos=mos_ss res=res_bcs cap=cap_bcs vdd=1.08 temp=85 ;;
    ff_cold) mos=mos_ff res=res_bcs cap=cap_bcs vdd=1.32 temp=0 ;;
    *) echo "unknown corner: $corner" >&2; exit 2 ;;
esac

# RUN FOLDER
mkdir -p "$folder"
cp "${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
sed -e "s/ mos_tt$/ $mos/" -e "s/ res_typ$/ $res/" -e "s/ cap_typ$/ $cap/" \
    -e "s/^\.param vdd=.*/.param vdd=$vdd\n.temp $temp/" \
    -e "s|^\.include spice/|.include $root/spice/|" \
    "$root/bench/char/detector.sp" > "$folder/detector.sp"

# SIMULATION
cd "$folder"
TIMEFORMAT='%3U %3S'
{ time PDK=ihp-sg13g2 ngspice -b detector.sp > detector.log 2>&1; } 2> cpu.txt || true
read -r user system < cpu.txt

# FIGURES
# A run counts only if ngspice reported no error and every figure came out as a number.
if grep -Eq '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small| = failed' detector.log; then
    grep -E '^(Error|ERROR)|aborted|Timestep|failed' detector.log >&2
    echo "detector bench failed at $corner, see $folder/detector.log" >&2
    exit 1
fi
missing=0
for name in det_gain_vpv det_min_step_mv det_ripple_mv det_idd_ua det_idd_off_ua det_low_v \
            det_high_v det_settle_up_ns det_settle_down_ns det_enable_ns det_cin_ff; do
    line=$(grep -E "^$name = " detector.log | tail -n 1) || true
    if [[ -z $line ]]; then
        echo "no figure $name" >&2
        missing=1
    else
        echo "$line"
    fi
done
echo "cpu_s = $(echo "$user + $system" | bc)"
exit $missing
