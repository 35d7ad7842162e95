#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?run under signoff, which sets SIGNOFF_DIR}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
measure=$root/build/bin/pllmeasure
[ -x "$measure" ] || { echo "phase_noise: $measure is not built" >&2; exit 1; }
header=$(realpath "$header"); netlist=$(realpath "$netlist")

source "$root/benches/lib/sim.sh"
source "$root/benches/lib/isf.sh"

targets="6.24e9 6.56e9"
vc_low=0.3
vc_high=$(isf_calc "$vdd - 0.3")
lock_tolerance_hz=5e6         # a band whose control range ends further from the target cannot lock
tolerance_hz=20e6              # the estimate's own run may sit this far from the lock point

# BAND MODEL
# 1/f^2 is nearly linear in the bank code, and the control range adds the same
# amount to every band. Three runs predict both ends of every band.
y_low4=$(isf_calc "1 / $(isf_frequency 4 $vc_low)^2")
y_low12=$(isf_calc "1 / $(isf_frequency 12 $vc_low)^2")
y_high8=$(isf_calc "1 / $(isf_frequency 8 $vc_high)^2")
predict() {  # band end(low|high)
  awk -v b=$1 -v a=$y_low4 -v c=$y_low12 -v h=$y_high8 -v e=$2 'BEGIN {
    s = (c - a) / 8; y = a + s * (b - 4); if (e == "high") y += h - (a + s * 4)
    printf "%.6g", 1 / sqrt(y) }'
}

# LOCK POINT
# One run at the predicted vctrl, then a step along the predicted slope. A band
# whose end of the control range falls short of the target cannot lock.
within() { awk -v f=$1 -v t=$2 -v tol=$3 'BEGIN { exit !(f - t <= tol && t - f <= tol) }'; }
lock_vctrl() {  # band target: prints vctrl, or nothing when the band cannot lock
  local band=$1 target=$2 f_low f_high v1 f1
  f_low=$(predict $band low); f_high=$(predict $band high)
  v1=$(awk -v a=$f_low -v b=$f_high -v t=$target -v lo=$vc_low -v hi=$vc_high 'BEGIN {
    v = lo + (t - a) / (b - a) * (hi - lo); printf "%.4f", (v < lo) ? lo : (v > hi) ? hi : v }')
  f1=$(isf_frequency $band $v1)
  awk -v v=$v1 -v f=$f1 -v t=$target -v a=$f_low -v b=$f_high -v lo=$vc_low -v hi=$vc_high -v tol=$lock_tolerance_hz 'BEGIN {
    k = (b - a) / (hi - lo); x = v + (t - f) / k
    if (x < lo || x > hi) {
      e = (x < lo) ? lo : hi; fe = f + (e - v) * k
      if (fe - t > tol || t - fe > tol) exit
      x = e
    }
    printf "%.4f\n", x }'
}

# CASES
: > "$dir/cases.txt"
for target in $targets; do
  for band in $(seq 0 15); do
    awk -v a=$(predict $band low) -v b=$(predict $band high) -v t=$target 'BEGIN {
      step = 0.5 * (b - a) / 3; exit !(t > a - step && t < b + step) }' || continue
    vc=$(lock_vctrl $band $target)
    [ -n "$vc" ] && echo "$target $band $vc" >> "$dir/cases.txt"
  done
  grep -q "^$target " "$dir/cases.txt" || { echo "phase_noise: no band can lock at $target Hz" >&2; exit 1; }
done

# ESTIMATES
while read -r target band vc; do
  out=$dir/estimate_${target}_b${band}.txt
  oscillator_noise $band $vc "$out"
  f=$(figure_of freq_hz < "$out")
  within $f $target $tolerance_hz || {
    echo "phase_noise: band $band at vctrl $vc V runs at $f Hz, not $target Hz" >&2; exit 1; }
  echo "$target $band $vc $(figure_of pn_1mhz_dbc < "$out") $out"
done < "$dir/cases.txt" > "$dir/estimates.txt"

# FIGURES
# The worst case, with its table by source and Leeson's figure beside it
read -r target band vc pn out < <(sort -k4,4 -g -r "$dir/estimates.txt" | head -n 1)
echo "pn_1mhz_dbc = $pn"
echo "pn_band = $band"
echo "pn_freq_ghz = $(isf_calc "$(figure_of freq_hz < "$out") / 1e9")"
echo "pn_vctrl = $vc"
grep -E '^(pn_|leeson_|isf_|push_|amp_v|tank_)' "$out" | grep -v '^pn_1mhz_dbc '
awk '{ printf "case_%s_b%d_dbc = %s\n", ($1 < 6.4e9) ? "low" : "high", $2, $4 }' "$dir/estimates.txt"
