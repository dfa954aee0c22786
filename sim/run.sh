#!/usr/bin/env bash
# Runs a design deck of sim/ outside signoff, at tt, 3.3 V, in build/sim/NAME.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
name=$(basename "$deck" .sp)
: "${PDK_ROOT:?PDK_ROOT is not set}"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
work=$root/build/sim/$name
rm -rf "$work"
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/.spiceinit"
{
  echo "* $name at tt, 3.3 V"
  echo ".lib $models/cornerMOShv.lib mos_tt"
  echo ".lib $models/cornerRES.lib res_typ"
  echo ".lib $models/cornerCAP.lib cap_typ"
  echo ".lib $models/cornerHBT.lib hbt_typ"
  echo ".options reltol=1e-4 method=gear rshunt=1e12"
  sed "1d; s#^\.include \.\./#.include $root/#" "$deck"
} >"$work/run.sp"
cd "$work"
PDK=ihp-sg13g2 ngspice -b run.sp >run.log 2>&1 || { tail -n 20 run.log; exit 1; }
grep -v '^OSDI' run.log | grep -E "^code|^vout|^check" || { tail -n 20 run.log; exit 1; }
