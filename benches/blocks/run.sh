#!/usr/bin/env bash
# Runs a block testbench at typical outside the sign-off: ./benches/blocks/run.sh testpath
set -euo pipefail
name=$1
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/blocks
mkdir -p "$out"
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"
deck=$root/benches/blocks/$name.sp
{
  head -1 "$deck"
  echo ".lib cornerHBT.lib hbt_typ"
  echo ".lib cornerMOShv.lib mos_tt"
  echo ".lib cornerMOSlv.lib mos_tt"
  echo ".lib cornerRES.lib res_typ"
  echo ".lib cornerCAP.lib cap_typ"
  echo ".temp 27"
  echo ".param vdd=2.0 vdd_dig=1.2"
  for cell in "$root"/build/xschem/*.spice; do echo ".include $cell"; done
  tail -n +2 "$deck"
} > "$out/$name.sp"
cd "$out"
ngspice -b "$name.sp" > "$name.log" 2>&1
grep -E "^[a-z_0-9]+ += " "$name.log"
