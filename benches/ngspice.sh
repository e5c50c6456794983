#!/usr/bin/env bash
# run one plain deck in its own folder under build/sim
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
name=$(basename "$deck" .sp)
dir=${2:-$root/build/sim/$name}
mkdir -p "$dir"
cp "$root/spice/spiceinit" "$dir/.spiceinit"
cd "$dir"
VASPREL_ROOT=$root ngspice -b "$deck" > "$dir/$name.log" 2>&1 || { tail -30 "$dir/$name.log"; exit 1; }
if grep -qiE "^(error|.*fatal)" "$dir/$name.log"; then tail -30 "$dir/$name.log"; exit 1; fi
grep -E '^[a-z_0-9]+ *= *[-+0-9.e]+' "$dir/$name.log" || true
