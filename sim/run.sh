#!/usr/bin/env bash
# Runs a deck outside signoff: sim/run.sh DECK [PROCESS [VDD]], PROCESS tt (typical models),
# ss (wcs resistors, capacitors and npn) or ff (bcs), in build/sim/NAME_PROCESS_VDD. The deck's
# own temperature stands. Prints the deck's "name = value" lines and its code table; fails when
# ngspice fails or prints none.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
process=${2:-tt}
vdd=${3:-3.3}
name=$(basename "$deck" .sp)
: "${PDK_ROOT:?PDK_ROOT is not set}"
case $process in
  tt) mos=mos_tt; other=typ ;;
  ss) mos=mos_ss; other=wcs ;;
  ff) mos=mos_ff; other=bcs ;;
  *) echo "sim/run.sh: no process $process (tt, ss or ff)"; exit 2 ;;
esac
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
work=$root/build/sim/${name}_${process}_$vdd
rm -rf "$work"
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/.spiceinit"
{
  echo "* $name at $process, $vdd V"
  echo ".lib $models/cornerMOShv.lib $mos"
  echo ".lib $models/cornerRES.lib res_$other"
  echo ".lib $models/cornerCAP.lib cap_$other"
  echo ".lib $models/cornerHBT.lib hbt_$other"
  echo ".options reltol=1e-4 method=gear rshunt=1e12 cshunt=1e-17"
  echo ".param vdd=$vdd"
  for cell in bgr_units bgr_core bgr_trim bgr_ota bgr_buffer bgr_startup; do
    echo ".include $root/spice/$cell.spice"
  done
  # the deck's own includes are read from its folder
  sed "1d; /^\.include \.\.\/spice\/bgr_units.spice/d; s#^\.include \.\./#.include $root/#; s#^\( *\)\.include \([a-z_]*\.\(ctl\|inc\)\)#\1.include $(dirname "$deck")/\2#" "$deck"
} >"$work/run.sp"
cd "$work"
PDK=ihp-sg13g2 timeout 1200 ngspice -b run.sp >run.log 2>&1 || { tail -n 20 run.log; exit 1; }
grep -v '^OSDI' run.log | grep -E "^code|^vout|^check|^[a-z_0-9]+ += " | sed "s/^/$process $vdd V: /" || { tail -n 20 run.log; exit 1; }
