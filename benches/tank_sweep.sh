#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
dir=$root/build/tank_sweep
measure=$root/build/bin/pllmeasure
[ -x "$measure" ] || { echo "tank_sweep: $measure is not built" >&2; exit 1; }

f0=6.4e9
amplitude_target=0.7          # V, differential peak
noise_factor=3                # Leeson's F, assumed
iterations=3                  # tail current corrections toward the target amplitude
# pF, differential, at band 8 and vctrl 0.6 V. Points given as arguments replace the list.
capacitances=${*:-"0.30 0.35 0.40 0.45 0.50 0.55 0.65"}

mkdir -p "$dir"
cp "$root/benches/lib/spiceinit" "$dir/.spiceinit"
header=$dir/header.sp
netlist=$dir/cells.spice
"$root/benches/lib/header.sh" tt > "$header"
export PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$dir
source "$root/benches/lib/sim.sh"

# CELLS
# The oscillator cell loses its fixed capacitor, which each point replaces.
{
  sed '/^xpad /d' "$root/analog/vco.sp"
  for cell in bank varbias bias cmldiv_a outbuf; do cat "$root/analog/$cell.sp"; done
} > "$netlist"
multiplier() {  # device: its m= in the oscillator cell
  local words word
  while read -r -a words; do
    [ "${words[0]:-}" = "$1" ] || continue
    for word in "${words[@]:1}"; do
      if [[ $word == m=* ]]; then echo "${word#m=}"; fi
    done
  done < "$root/analog/vco.sp"
}
tail_m=$(multiplier xtail)
diode_m=$(multiplier xdiode)
vdd=$(while read -r keyword value _; do
  if [[ $keyword == .param && $value == vdd=* ]]; then echo "${value#vdd=}"; fi
done < "$header")

# TANK
# The oscillator test circuit with the point's coil and padding capacitor. The
# tail reference comes from a source of its own, so the bias block's oscillator
# output goes into a stand-in load.
tank_lines() {  # pad_side_um coil_h band vctrl enable itail_a, no padding capacitor at side 0
  local side=$1 coil=$2 band=$3 vc=$4 enable=$5 itail=$6 reference
  reference=$("$measure" tail-reference --itail $itail --tail-m $tail_m --diode-m $diode_m | figure_of iref_a)
  cat <<END
vtank vdd ct 0
vosc vdd vdd_osc 0
vib ib_source ib_ref 0
iref vdd ib_source $reference
xspare ib_spare 0 bias_load
END
  local en=vdd bypass=0
  [ $enable = 1 ] || { en=0; bypass=vdd; }
  oscillator_lines $band $vc en=$en tail_bypass=$bypass ct=ct vdd_osc=vdd_osc \
      ib_out=ib_spare ib_in=ib_ref | sed "s/^xosc .*/& coil_l=$coil/"
  [ "$side" = 0 ] || echo "xpad tankp tankn cap_cmim w=${side}u l=${side}u"
}

# CELL CAPACITANCE
# The cells' own capacitance at band 8 and vctrl 0.6 V, from the admittance at
# 6.4 GHz less that of a second coil alone, which is driven the same way.
probe_coil=1.546n
{
  deck_head "tank cells alone"
  tank_lines 0 $probe_coil 8 0.6 1 1.6e-3
  cat <<END
xprobe probep proben vdd coil l=$probe_coil
iac tankn tankp dc 0 ac 1
iac_probe proben probep dc 0 ac 1
.control
set num_threads=1
ac lin 1 $f0 $f0
let y = 1/(v(tankp)-v(tankn)) - 1/(v(probep)-v(proben))
let c_ff = imag(y)/(2*pi*$f0)*1e15
echo "c_ff = \$&c_ff"
.endc
.end
END
} > "$dir/cells.sp"
simulate "$dir/cells.sp"
cells_ff=$(figure_of c_ff < "$dir/cells.log")

# POINTS
table=$dir/table.txt
printf "%-6s %-6s %-5s %-6s %-6s %-6s %-7s %-6s %-6s %-6s %-5s %-8s %-6s %-6s\n" \
  c_pf l_nh q rp_ohm i_ma amp_v f_ghz p_mw flo_ghz fhi_ghz ftr_pct pn_dbc fom fom_t > "$table"

span=$("$measure" tank-span --freq $f0 --span 0.4)
unit() { figure_of $1 < "$dir/figures.txt"; }  # the point's figures in the table's units
for c_pf in $capacitances; do
  point=$("$measure" tank-point --c-pf $c_pf --cells-ff $cells_ff --f0 $f0)
  if [ -z "$point" ]; then
    echo "tank_sweep: $c_pf pF is below the cells' own $cells_ff fF, skipped" >&2; continue
  fi
  side=$(figure_of pad_side_um <<< "$point")
  lcoil=$(figure_of coil_h <<< "$point")
  name=c$c_pf

  # Small-signal tank with the tail off, so the pair adds its capacitance but no gain
  {
    deck_head "tank impedance, $c_pf pF"
    tank_lines "$side" "$lcoil" 8 0.6 0 1.6e-3
    cat <<END
iac tankn tankp dc 0 ac 1
.control
set num_threads=1
ac lin 801 $(figure_of from_hz <<< "$span") $(figure_of to_hz <<< "$span")
let zmag = mag(v(tankp)-v(tankn))
set wr_singlescale
set wr_vecnames
wrdata $dir/${name}_ac.dat zmag
.endc
.end
END
  } > "$dir/${name}_ac.sp"
  simulate "$dir/${name}_ac.sp"
  "$measure" tank-q "$dir/${name}_ac.dat" > "$dir/point.txt"
  rp=$(figure_of rp_ohm < "$dir/point.txt")
  q=$(figure_of q < "$dir/point.txt")

  # Tail current toward the target amplitude, then the two ends of the tuning range
  itail=$("$measure" tail-current --amp-target $amplitude_target --rp $rp | figure_of itail_a)
  oscillate() {  # tag band vctrl: prints f_hz amp_v power_w
    local deck=$dir/${name}_$1.sp
    {
      deck_head "oscillator, $c_pf pF, band $2, vctrl $3 V"
      tank_lines "$side" "$lcoil" "$2" "$3" 1 "$itail"
      cat <<END
.options method=trap
.control
set num_threads=1
tran $osc_step $osc_stop 0 $osc_step
let vdiff = v(tankp)-v(tankn)
meas tran first_rise when vdiff=0 rise=1 from=$osc_from to=$osc_stop
meas tran last_rise when vdiff=0 rise=last from=$osc_from to=$osc_stop
meas tran itank avg i(vtank) from=\$&first_rise to=\$&last_rise
meas tran iosc avg i(vosc) from=\$&first_rise to=\$&last_rise
meas tran ibias avg i(vib) from=\$&first_rise to=\$&last_rise
let power_w = (itank+iosc+ibias)*$vdd
echo "power_w = \$&power_w"
set wr_singlescale
set wr_vecnames
wrdata $dir/${name}_$1.dat vdiff
.endc
.end
END
    } > "$deck"
    simulate "$deck"
    oscillator_measure "$dir/${name}_$1.dat" > "$dir/${name}_$1.freq"
    echo "$(figure_of freq_hz < "$dir/${name}_$1.freq") $(figure_of amp_v < "$dir/${name}_$1.freq")" \
      "$(figure_of power_w < "${deck%.sp}.log")"
  }
  for ((k = 0; k < iterations; k++)); do
    oscillate mid 8 0.6 > "$dir/point.txt"
    read -r f amp power < "$dir/point.txt"
    if [ $k -lt $((iterations - 1)) ]; then
      itail=$("$measure" tail-current --amp-target $amplitude_target --itail $itail --amp $amp | figure_of itail_a)
    fi
  done
  oscillate high 0 0.9 > "$dir/point.txt"
  read -r f_high _ _ < "$dir/point.txt"
  oscillate low 15 0.3 > "$dir/point.txt"
  read -r f_low _ _ < "$dir/point.txt"
  "$measure" tank-figures --coil-h $lcoil --itail $itail --freq $f --power $power --f-low $f_low --f-high $f_high \
    > "$dir/figures.txt"
  range=$(figure_of range_pct < "$dir/figures.txt")
  "$measure" leeson --f0 "$f" --q "$q" --amp "$amp" --rp "$rp" --pdc "$power" \
      --offset 1e6 --noise-factor $noise_factor --temp 27 --range "$range" > "$dir/point.txt"
  pn=$(figure_of pn_dbc < "$dir/point.txt"); fom=$(figure_of fom_db < "$dir/point.txt"); fom_t=$(figure_of fom_t_db < "$dir/point.txt")

  printf "%-6s %-6.3f %-5.2f %-6.0f %-6.3f %-6.3f %-7.4f %-6.3f %-6.3f %-6.3f %-5.1f %-8.2f %-6.1f %-6.1f\n" \
    "$c_pf" "$(unit l_nh)" "$q" "$rp" "$(unit i_ma)" "$amp" "$(unit f_ghz)" \
    "$(unit p_mw)" "$(unit flo_ghz)" "$(unit fhi_ghz)" "$range" "$pn" "$fom" "$fom_t" >> "$table"
done

# CHOICE
# Coverage 5.95 to 6.90 GHz and Leeson at most -111 dBc/Hz at 27 C, then the
# best FoM_T. The 2 dB to the -109 target at the worst corner cover 125 C
# (1.2 dB) and the amplitude and Q at the slow corner.
echo "cells_ff = $cells_ff"
cat "$table"
"$measure" tank-choice "$table" --f-low 5.95 --f-high 6.90 --pn -111 | tee "$dir/choice.txt"
