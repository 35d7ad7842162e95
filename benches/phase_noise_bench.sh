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
# Both ends are written as the lock search writes them, so that a lock point at
# an end reuses its run.
control=$("$measure" control-range --vdd $vdd)
vc_low=$(figure_of vctrl_low <<< "$control")
vc_high=$(figure_of vctrl_high <<< "$control")
lock_tolerance_hz=5e6         # a band whose control range ends further from the target cannot lock
tolerance_hz=20e6              # the estimate's own run may sit this far from the lock point

# BAND MODEL
# 1/f^2 is nearly linear in the bank code, and the control range adds the same
# amount to every band. Three runs predict both ends of every band.
f_low4=$(isf_frequency 4 $vc_low)
f_low12=$(isf_frequency 12 $vc_low)
f_high8=$(isf_frequency 8 $vc_high)
model=$("$measure" band-model 4:low:$f_low4 12:low:$f_low12 8:high:$f_high8)
declare -A predicted
while read -r band low high; do predicted[$band,low]=$low; predicted[$band,high]=$high; done <<< "$model"

# LOCK POINT
# One run at the predicted vctrl, then a step along the predicted slope. A band
# whose target lies well beyond its predicted ends, or whose end of the control
# range falls short of the target, cannot lock.
lock_vctrl() {  # band target: prints vctrl, or nothing when the band cannot lock
  local band=$1 target=$2 search start v1 f1 step
  search="--f-low ${predicted[$band,low]} --f-high ${predicted[$band,high]} --target $target"
  search+=" --vctrl-low $vc_low --vctrl-high $vc_high"
  start=$("$measure" lock-start $search) || return 1
  [ -n "$start" ] || return 0
  v1=$(figure_of vctrl <<< "$start") && f1=$(isf_frequency $band $v1) || return 1
  step=$("$measure" lock-refine $search --vctrl $v1 --freq $f1 --tolerance $lock_tolerance_hz) || return 1
  [ -z "$step" ] || figure_of vctrl <<< "$step"
}

# CASES
: > "$dir/cases.txt"
for target in $targets; do
  for band in $(seq 0 15); do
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
: > "$dir/estimates.txt"
for target in $targets; do
  middle=$("$measure" middle-case "$dir/cases.txt" --target $target --vctrl-low $vc_low --vctrl-high $vc_high)
  tank_band=$(figure_of band <<< "$middle")
  tank_vc=$(figure_of vctrl <<< "$middle")
  tank_out=$dir/estimate_${target}_b${tank_band}.txt
  oscillator_noise $tank_band $tank_vc "$tank_out"

  while read -r case_target band vc; do
    [ "$case_target" = "$target" ] || continue
    out=$dir/estimate_${target}_b${band}.txt
    [ "$band" = "$tank_band" ] || oscillator_slow_noise $band $vc "$tank_out" "$out"
    f=$(figure_of freq_hz < "$out")
    "$measure" frequency-error --freq $f --target $target --tolerance $tolerance_hz > /dev/null || {
      echo "phase_noise: band $band at vctrl $vc V runs at $f Hz, not $target Hz" >&2; exit 1; }
    echo "$target $band $vc $(figure_of pn_1mhz_dbc < "$out") $out $tank_band" >> "$dir/estimates.txt"
  done < "$dir/cases.txt"
done

# FIGURES
# The worst case, with its table by source and Leeson's figure beside it. Its
# tank sources come from the run in pn_tank_band.
worst=$("$measure" worst-estimate "$dir/estimates.txt")
read -r band vc pn out tank_band freq_ghz <<< "$worst"
echo "pn_1mhz_dbc = $pn"
echo "pn_band = $band"
echo "pn_freq_ghz = $freq_ghz"
echo "pn_vctrl = $vc"
echo "pn_tank_band = $tank_band"
grep -E '^(pn_|leeson_|isf_|push_|amp_v|tank_)' "$out" | grep -v '^pn_1mhz_dbc '
"$measure" case-figures "$dir/estimates.txt" --centre 6.4e9

bench_minutes
