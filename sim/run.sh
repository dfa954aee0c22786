#!/usr/bin/env bash
# Runs a deck outside signoff: sim/run.sh DECK [PROCESS [VDD [TEMP]]], in
# build/sim/NAME_PROCESS_VDD_TEMP. PROCESS is tt (typical models), ss (wcs resistors, capacitors
# and npn) or ff (bcs), or MOS/PASSIVES for a crossing such as ss/bcs or sf/typ. Without TEMP the
# deck's own temperature stands (27 C unless it sets one). Prints the deck's "name = value" lines
# and its code table; fails when ngspice fails or prints none.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
process=${2:-tt}
vdd=${3:-3.3}
temp=${4:-}
name=$(basename "$deck" .sp)
: "${PDK_ROOT:?PDK_ROOT is not set}"
case $process in
  tt) mos=mos_tt; other=typ ;;
  ss) mos=mos_ss; other=wcs ;;
  ff) mos=mos_ff; other=bcs ;;
  tt/*|ss/*|ff/*|sf/*|fs/*) mos=mos_${process%/*}; other=${process#*/} ;;
  *) echo "sim/run.sh: no process $process (tt, ss, ff or MOS/PASSIVES)"; exit 2 ;;
esac
case $other in
  typ|wcs|bcs) ;;
  *) echo "sim/run.sh: no passive corner $other (typ, wcs or bcs)"; exit 2 ;;
esac
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
# the simulator options of the sign-off configuration, so that a hand run solves the same way
options=$(sed -n 's/^options = "\(.*\)"$/\1/p' "$root/signoff/bgr.toml")
[ -n "$options" ] || { echo "sim/run.sh: no [spice] options in signoff/bgr.toml"; exit 2; }
work=$root/build/sim/${name}_${process%/*}${other:+_$other}_${vdd}${temp:+_$temp}
rm -rf "$work"
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/.spiceinit"
{
  echo "* $name at $process, $vdd V"
  echo ".lib $models/cornerMOShv.lib $mos"
  echo ".lib $models/cornerRES.lib res_$other"
  echo ".lib $models/cornerCAP.lib cap_$other"
  echo ".lib $models/cornerHBT.lib hbt_$other"
  echo ".options $options"
  echo ".param vdd=$vdd"
  [ -z "$temp" ] || echo ".temp $temp"
  for cell in bgr_units bgr_core bgr_trim bgr_ota bgr_buffer bgr_startup; do
    echo ".include $root/spice/$cell.spice"
  done
  # the deck's own includes are read from its folder
  sed "1d; /^\.include \.\.\/spice\/bgr_units.spice/d; s#^\.include \.\./#.include $root/#; s#^\( *\)\.include \([a-z_]*\.\(ctl\|inc\)\)#\1.include $(dirname "$deck")/\2#" "$deck"
} >"$work/run.sp"
cd "$work"
PDK=ihp-sg13g2 timeout 1200 ngspice -b run.sp >run.log 2>&1 || { tail -n 20 run.log; exit 1; }
# the stability decks leave their three sweeps for the placement fit
if compgen -G "amp_*" >/dev/null; then
  python3 "$root/benches/ampfit.py" . >>run.log || { tail -n 5 run.log; exit 1; }
fi
grep -v '^OSDI' run.log | grep -E "^code|^vout|^check|^[a-z_0-9]+ += " | sed "s#^#$name $process $vdd V${temp:+ $temp C}: #" || { tail -n 20 run.log; exit 1; }
