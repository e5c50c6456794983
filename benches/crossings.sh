#!/usr/bin/env bash
# shortest bench of each block at the crossing corners, three runs at a time
# usage: [DRAWN=1] benches/crossings.sh [DECK...]   (decks by name, one a block by default)
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/crossings
[ "${DRAWN:-0}" = 1 ] && out=$root/build/crossings_drawn
corners=(ss_cold ff_hot_low ss_hot_fast_passives ff_cold_slow_passives)
slots=3

# longest first, so the short decks fill the last slots
decks=(bias pfd_pump divider clk_out cp_window bank_dnl core_startup)
summary=$out/summary.txt
if [ $# -gt 0 ]; then
  decks=("$@")
  summary=$out/summary_$(IFS=_; echo "$*").txt
fi

# figures that every run must print
declare -A expected=(
  [clk_out]="out_swing_pct out_duty_pct output_power_mw settle_ns tank_amp_v"
  [divider]="fb_ratio ref_ratio clk_half_duty_pct fb_duty_pct fb_hold_pct divider_power_mw"
  [offset]="slope_ua phase_offset_ps"
  [pfd_pump]="gain_near_pct gain_wide_pct zero_charge_ps overlap_ps"
  [bias]="icp_ua iota_ua icp_r1_mv idiv_ua vmid_v power_uw start_slow_us wake_cp_ns wake_overshoot_pct"
  [cp_window]="up_ua_058 dn_ua_058 mismatch_pct_058 window_low_v window_high_v"
  [bank_dnl]="mean_step_ff dnl_lsb"
  [core_startup]="startup_gain"
)

for deck in "${decks[@]}"; do
  [ -f "$root/benches/$deck.sp" ] || { echo "crossings.sh: no deck benches/$deck.sp" >&2; exit 2; }
  [ -n "${expected[$deck]:-}" ] || { echo "crossings.sh: no expected figures for $deck" >&2; exit 2; }
done

run() {
  local deck=$1 corner=$2
  local dir=$out/${deck}_$corner start=$SECONDS status=0
  rm -rf "$dir"
  mkdir -p "$dir"
  "$root/benches/ngspice.sh" "$root/benches/$deck.sp" "$corner" "$dir" > "$dir/figures.txt" 2>&1 || status=$?
  echo "$status $((SECONDS - start))" > "$dir/status"
  echo "$deck $corner: exit $status, $((SECONDS - start)) s"
}

# runs
mkdir -p "$out"
for deck in "${decks[@]}"; do
  for corner in "${corners[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge $slots ]; do wait -n; done
    run "$deck" "$corner" &
  done
done
wait

# one table a deck, a column a corner
# a flag figure (failures, meas_failures, failed) above zero fails the run, because
# those decks still print their other figures when a measurement was lost
bad=0
: > "$summary"
for deck in "${decks[@]}"; do
  names=$(for corner in "${corners[@]}"; do cat "$out/${deck}_$corner/figures.txt" 2>/dev/null; done |
          sed -nE 's/^([a-z_0-9]+) *= *[-+0-9.e]+.*/\1/p' | awk '!seen[$0]++')
  {
    echo "$deck"
    printf '%-24s' figure
    printf ' %22s' "${corners[@]}"
    echo
    for name in $names; do
      printf '%-24s' "$name"
      for corner in "${corners[@]}"; do
        value=$(sed -nE "s/^$name *= *([-+0-9.e]+).*/\1/p" "$out/${deck}_$corner/figures.txt" | head -n 1)
        printf ' %22s' "${value:--}"
      done
      echo
    done
    for row in result seconds; do
      printf '%-24s' "$row"
      for corner in "${corners[@]}"; do
        dir=$out/${deck}_$corner
        status=missing seconds=-
        [ -f "$dir/status" ] && read -r status seconds < "$dir/status"
        if [ "$row" = seconds ]; then
          printf ' %22s' "$seconds"
          continue
        fi
        result=ok
        if [ "$status" != 0 ]; then
          result="exit $status"
        else
          for name in ${expected[$deck]}; do
            grep -qE "^$name *= *[-+0-9.e]+" "$dir/figures.txt" || result="no $name"
          done
          for flag in failures meas_failures failed; do
            count=$(sed -nE "s/^$flag *= *([-+0-9.e]+).*/\1/p" "$dir/figures.txt" | head -n 1)
            if [ -n "$count" ] && awk -v n="$count" 'BEGIN { exit !(n > 0) }'; then
              result="$flag $count"
            fi
          done
        fi
        [ "$result" = ok ] || bad=1
        printf ' %22s' "$result"
      done
      echo
    done
    echo
  } >> "$summary"
done

cat "$summary"
if [ $bad -ne 0 ]; then
  echo "crossings.sh: runs failed or figures missing, see the folders under $out" >&2
  exit 1
fi
