#!/usr/bin/env bash
# run one plain deck at one corner in its own folder under build/sim
# usage: benches/ngspice.sh DECK [tt|ss_hot|ff_cold] [FOLDER]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
corner=${2:-tt}
name=$(basename "$deck" .sp)
dir=${3:-$root/build/sim/${name}_$corner}
models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/models

case $corner in
  tt) process=tt; passives=typ; temp=27; vdd=1.2 ;;
  ss_hot) process=ss; passives=wcs; temp=125; vdd=1.14 ;;
  ff_cold) process=ff; passives=bcs; temp=-40; vdd=1.26 ;;
  *) echo "ngspice.sh: unknown corner $corner"; exit 2 ;;
esac

mkdir -p "$dir"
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
: > "$dir/cells.spice"
for netlist in "$root"/build/netlist/*.spice; do
  [ -e "$netlist" ] && echo ".include $netlist" >> "$dir/cells.spice"
done

# title line first, then header and cells, then the deck
{ head -n 1 "$deck"; echo ".include header.spice"; echo ".include cells.spice"; tail -n +2 "$deck"; } > "$dir/$name.sp"

cd "$dir"
export SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice SIGNOFF_DIR=$dir SIGNOFF_CORNER=$corner SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp
VASPREL_ROOT=$root ngspice -b "$name.sp" > "$name.log" 2>&1 || { tail -30 "$name.log"; exit 1; }
if grep -qiE "^(error|.*fatal)" "$name.log"; then tail -30 "$name.log"; exit 1; fi
grep -E '^[a-z_0-9]+ *= *[-+0-9.e]+' "$name.log" || true
