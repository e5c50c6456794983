#!/usr/bin/env bash
# set up a corner's folder as signoff does for a bench, then run a command there
# usage: benches/corner.sh CORNER FOLDER COMMAND...   (CORNER may be PROCESS:PASSIVES:TEMP:VDD)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=$1
dir=$2
shift 2
models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/models

case $corner in
  tt) spec=tt:typ:27:1.2 ;;
  ss_hot) spec=ss:wcs:125:1.14 ;;
  ff_cold) spec=ff:bcs:-40:1.26 ;;
  # the crossings that the specification's ranges allow
  ss_cold) spec=ss:wcs:-40:1.14 ;;
  ff_hot_low) spec=ff:bcs:125:1.14 ;;
  ss_hot_fast_passives) spec=ss:bcs:125:1.14 ;;
  ff_cold_slow_passives) spec=ff:wcs:-40:1.26 ;;
  *:*:*:*) spec=$corner ;;
  *) echo "corner.sh: unknown corner $corner" >&2; exit 2 ;;
esac
IFS=: read -r process passives temp vdd <<<"$spec"
case $process in tt|ss|ff) ;; *) echo "corner.sh: unknown process $process" >&2; exit 2 ;; esac
case $passives in typ|wcs|bcs) ;; *) echo "corner.sh: unknown passives corner $passives" >&2; exit 2 ;; esac

mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
cp "$root/spice/spiceinit" "$dir/.spiceinit"

# the same header that signoff gives a bench
cat > "$dir/header.spice" <<HEADER
* $corner
.lib $models/cornerMOSlv.lib mos_$process
.lib $models/cornerMOShv.lib mos_$process
.lib $models/cornerRES.lib res_$passives
.lib $models/cornerCAP.lib cap_$passives
.lib $models/cornerHBT.lib hbt_$passives
.lib $models/cornerDIO.lib dio_$process
.option seed=1
.temp $temp
.param vdd=$vdd
HEADER
# the cells written out in full, as benches read subcircuit ports from this file
echo "* cells for $corner" > "$dir/cells.spice"
# with DRAWN=1 a drawn cell comes from its extraction, as the loop simulates it
for netlist in "$root"/build/netlist/*.spice; do
  drawn=$root/build/extracted/$(basename "$netlist" .spice).joined.spice
  if [ "${DRAWN:-0}" = 1 ] && [ -e "$drawn" ]; then
    cat "$drawn" >> "$dir/cells.spice"
  elif [ -e "$netlist" ]; then
    cat "$netlist" >> "$dir/cells.spice"
  fi
done

export SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice SIGNOFF_DIR=$dir
export SIGNOFF_CORNER=$corner SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp VASPREL_ROOT=$root
cd "$dir"
exec "$@"
