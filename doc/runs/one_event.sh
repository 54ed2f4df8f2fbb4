#!/bin/sh
# One channel transient to the end of the hold
# usage: sh doc/runs/one_event.sh  (tt, 10 pC, 3.45 us; runs in build/runs/one_event)
# The deck is benches/linearity.sp with its sweep cut to one charge, so it
# times the transient that the linearity bench repeats 17 times a corner.
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/runs/one_event
mkdir -p "$work"
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
deck=$work/run.sp
{ echo "* one channel event at tt"
  echo ".lib $lib tt"
  for cell in "$root"/netlists/*.spice; do echo ".include $cell"; done
  sed -n '2,/^\.control/p' "$root/benches/linearity.sp" | sed '$d'
  echo ".control"
  echo "set num_threads=1"
  echo "alterparam charge_pc = 10"
  echo "reset"
  echo "tran 2n 3.45u 0 10n"
  echo "meas tran x1_read find v(out_x1) at=3.4u"
  echo ".endc"
  echo ".end"; } > "$deck"
out=$(cd "$work" && ngspice -b "$deck" 2>&1)
echo "$out" | grep -qi 'error' && { echo "$out" >&2; exit 1; }
echo "$out" | grep '^x1_read'
