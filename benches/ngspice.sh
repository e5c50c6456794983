#!/usr/bin/env bash
# run one plain deck at one corner in its own folder under build/sim
# usage: benches/ngspice.sh DECK [CORNER] [FOLDER]   (CORNER as in benches/corner.sh, tt by default)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
corner=${2:-tt}
name=$(basename "$deck" .sp)
dir=${3:-$root/build/sim/${name}_${corner//:/_}}

# title line first, then header and cells, then the deck; the corner script writes header and cells
exec "$root/benches/corner.sh" "$corner" "$dir" bash -c '
  set -euo pipefail
  deck=$1 name=$2
  { head -n 1 "$deck"; echo ".include header.spice"; echo ".include cells.spice"; tail -n +2 "$deck"; } > "$name.sp"
  ngspice -b "$name.sp" > "$name.log" 2>&1 || { tail -30 "$name.log"; exit 1; }
  if grep -qiE "^(error|.*fatal)" "$name.log"; then tail -30 "$name.log"; exit 1; fi
  grep -E "^[a-z_0-9]+ *= *[-+0-9.e]+" "$name.log" || true
' ngspice "$deck" "$name"
