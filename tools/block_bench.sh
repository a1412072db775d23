#!/usr/bin/env bash
# Block bench at one corner, outside signoff
set -euo pipefail

deck=$1
corner=${2:-tt}
view=${3:-schematic}
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
dir=$root/build/blocks/$name/$corner
export PDK=ihp-sg13g2
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

# Pick the corner's models; the last four are the crossings run outside sign-off
case $corner in
  tt)      mos=mos_tt; res=res_typ; cap=cap_typ; vdd=1.2;  temp=27 ;;
  ss_cold) mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=1.08; temp=-40 ;;
  ss_hot)  mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=1.08; temp=105 ;;
  ff_cold) mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=1.32; temp=-40 ;;
  ss_cold_high) mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=1.32; temp=-40 ;;
  ff_hot_low)   mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=1.08; temp=105 ;;
  ff_wcs)       mos=mos_ff; res=res_wcs; cap=cap_wcs; vdd=1.32; temp=-40 ;;
  ss_bcs)       mos=mos_ss; res=res_bcs; cap=cap_bcs; vdd=1.08; temp=105 ;;
  *) echo "error: unknown corner $corner" >&2; exit 2 ;;
esac

# Write the deck with its models, cells and coil model
# The extracted view takes vga from its merged extraction (make build/merged/vga.spice)
case $view in
  schematic) ;;
  extracted) test -s "$root/build/merged/vga.spice" || { echo "error: build/merged/vga.spice is missing" >&2; exit 2; }
             dir=$root/build/blocks/$name/${corner}_extracted ;;
  *) echo "error: unknown view $view" >&2; exit 2 ;;
esac
mkdir -p "$dir"
{
  head -n 1 "$root/$deck"
  echo ".lib $models/cornerMOSlv.lib $mos"
  echo ".lib $models/cornerRES.lib $res"
  echo ".lib $models/cornerCAP.lib $cap"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".include $root/spice/coils.spice"
  for netlist in "$root"/build/netlist/*.spice; do
    if [ "$view" = extracted ] && [ "$(basename "$netlist")" = vga.spice ]; then
      netlist=$root/build/merged/vga.spice
    fi
    echo ".include $netlist"
  done
  tail -n +2 "$root/$deck" | sed "s|\$ROOT|$root|g; s|^\.include \([^/]\)|.include $root/\1|"
} > "$dir/run.sp"

# Load the kit's device models and run on one thread
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/.spiceinit"
echo "set num_threads=1" >> "$dir/.spiceinit"
echo "running $deck at $corner on the $view in $dir"
cd "$dir" && ngspice -b run.sp 2>&1 | tee run.log
