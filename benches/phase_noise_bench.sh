#!/usr/bin/env bash
set -euo pipefail

# A lower priority leaves the cores to the loop bench, the longest chain of runs
# when every bench and corner runs at once.
renice -n 5 -p $$ > /dev/null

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
vc_low=0.3000                 # written as the lock search writes it, so that a lock point at an end reuses its run
vc_high=$(awk -v v=$vdd 'BEGIN { printf "%.4f", v - 0.3 }')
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
# The tank's own sources move by under 1 dB from band to band, while the bias
# path follows each band's pushing. The tank kick run and the .noise at 16
# bias points therefore run once per target, in the band whose lock vctrl lies
# nearest the middle of the control range. The other bands at that target take
# its tank sources and add their own slow-port sources.
vc_middle=$(isf_calc "($vc_low + $vc_high) / 2")
: > "$dir/estimates.txt"
for target in $targets; do
  read -r tank_band tank_vc < <(awk -v t=$target -v m=$vc_middle '$1 == t {
    d = $3 - m; print (d < 0) ? -d : d, $2, $3 }' "$dir/cases.txt" | sort -k1,1g -k2,2n | head -n 1 | cut -d' ' -f2-)
  tank_out=$dir/estimate_${target}_b${tank_band}.txt
  oscillator_noise $tank_band $tank_vc "$tank_out"

  while read -r case_target band vc; do
    [ "$case_target" = "$target" ] || continue
    out=$dir/estimate_${target}_b${band}.txt
    [ "$band" = "$tank_band" ] || oscillator_slow_noise $band $vc "$tank_out" "$out"
    f=$(figure_of freq_hz < "$out")
    within $f $target $tolerance_hz || {
      echo "phase_noise: band $band at vctrl $vc V runs at $f Hz, not $target Hz" >&2; exit 1; }
    echo "$target $band $vc $(figure_of pn_1mhz_dbc < "$out") $out $tank_band" >> "$dir/estimates.txt"
  done < "$dir/cases.txt"
done

# FIGURES
# The worst case, with its table by source and Leeson's figure beside it. Its
# tank sources come from the run in pn_tank_band.
read -r target band vc pn out tank_band < <(sort -k4,4 -g -r "$dir/estimates.txt" | head -n 1)
echo "pn_1mhz_dbc = $pn"
echo "pn_band = $band"
echo "pn_freq_ghz = $(isf_calc "$(figure_of freq_hz < "$out") / 1e9")"
echo "pn_vctrl = $vc"
echo "pn_tank_band = $tank_band"
grep -E '^(pn_|leeson_|isf_|push_|amp_v|tank_)' "$out" | grep -v '^pn_1mhz_dbc '
awk '{ range = ($1 < 6.4e9) ? "low" : "high"
  printf "case_%s_b%d_dbc = %s\n", range, $2, $4
  if (!(range in shown)) { printf "case_%s_tank_band = %d\n", range, $6; shown[range] = 1 } }' "$dir/estimates.txt"

bench_minutes
