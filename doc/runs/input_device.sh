#!/bin/sh
# Input device at the corners and crossings
# usage: sh doc/runs/input_device.sh [LENGTH_UM]  (default 0.6; one line a corner, runs in build/runs/input_device)
set -e
length=${1:-0.6}
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/runs/input_device
mkdir -p "$work"
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
printf '%-10s %-8s %6s %6s  %8s %8s %9s  %8s %8s\n' corner process temp vdd vsg_lvt gm_lvt cgg_lvt vsg_svt gm_svt
while read name process temp vdd; do
    deck=$work/$name.sp
    { echo "* input device at $name"
      echo ".lib $lib $process"
      echo ".option temp=$temp"
      echo ".param vdd=$vdd"
      echo ".param device_l=$length"
      sed '1d; /^\.param device_l/d' "$root/doc/runs/input_device.sp"; } > "$deck"
    out=$(cd "$work" && ngspice -b "$deck" 2>&1)
    echo "$out" | grep -qi 'error' && { echo "$out" >&2; exit 1; }
    set -- $(echo "$out" | awk '/^(vsg|gm|cgg)_/ {print $3}')
    [ $# -eq 5 ] || { echo "input_device: $name printed $# figures, not 5" >&2; exit 1; }
    printf '%-10s %-8s %6s %6s  %8.3f %8.2f %9.2f  %8.3f %8.2f\n' $name $process $temp $vdd "$@"
done <<CORNERS
tt tt 27 1.8
ss_hot ss 85 1.71
ff_cold ff -20 1.89
sf_hot sf 85 1.71
fs_cold fs -20 1.89
sf_cold sf -20 1.71
fs_hot fs 85 1.71
CORNERS
