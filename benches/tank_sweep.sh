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
capacitances="0.30 0.35 0.40 0.45 0.50 0.55 0.65"   # pF, differential, band 8 at vctrl 0.6 V

mkdir -p "$dir"
cp "$root/benches/lib/spiceinit" "$dir/.spiceinit"
"$root/benches/lib/header.sh" tt > "$dir/header.sp"
export PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$dir

# The oscillator cell without its fixed capacitor, which each point replaces
sed '/^xpad /d' "$root/analog/vco.sp" > "$dir/vco_cells.sp"
multiplier() { awk -v d=$1 '$1 == d { for (i = 2; i <= NF; i++) if ($i ~ /^m=/) print substr($i, 3) }' "$dir/vco_cells.sp"; }
mirror_ratio=$(awk -v t=$(multiplier xtail) -v d=$(multiplier xdiode) 'BEGIN { print t / d }')
vdd=$(awk '$1 == ".param" { split($2, a, "="); if (a[1] == "vdd") print a[2] }' "$dir/header.sp")

# RUNS
simulate() {
  local deck=$1 log=${1%.sp}.log
  if ! (cd "$dir" && ngspice -b "$deck" > "$log" 2>&1); then
    echo "tank_sweep: ngspice failed on $deck" >&2; tail -n 5 "$log" >&2; exit 1
  fi
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|failed!?$' "$log"; then
    echo "tank_sweep: ngspice reported an error in $deck" >&2
    grep -iE '^(error|fatal)|aborted|timestep too small|failed' "$log" | head -n 5 >&2; exit 1
  fi
}
value_of() { awk -v n="$2" '$1 == n && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$1"; }
calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

# TANK
# The oscillator and bank cells with their loads: the first divider, and the
# output buffer driving the converter's clock input. The padding capacitor sets
# the total capacitance of each point.
write_tank() {  # padding_ff lcoil_h band vctrl enable itail_a
  local padding=$1 lcoil=$2 band=$3 vc=$4 enable=$5 itail=$6
  local side level
  side=$(calc "sqrt($padding / 1.5)")
  level() { [ "$1" = 0 ] && echo 0 || echo "{vdd}"; }
  cat <<END
.include $dir/header.sp
.include $dir/vco_cells.sp
.include $root/analog/bank.sp
.include $root/analog/cmldiv_a.sp
.include $root/analog/outbuf.sp
.include $root/benches/lib/adc_clock_load.sp
.include $root/benches/lib/coil.sp
vdd vdd 0 {vdd}
vsupply vdd vdd_tank 0
vctrl vctrl 0 $vc
vvar1 vvar1 0 $(calc "0.5 * $vdd")
vvar2 vvar2 0 $(calc "0.7 * $vdd")
vvar3 vvar3 0 $vdd
vmid vmid 0 {vdd/2}
ven en 0 $(level $enable)
vb0 band0 0 $(level $(( band & 1 )))
vb1 band1 0 $(level $(( band & 2 )))
vb2 band2 0 $(level $(( band & 4 )))
vb3 band3 0 $(level $(( band & 8 )))
ib vdd ib $(calc "$itail / $mirror_ratio")
idiv vdd ib_div 50u
ibuf vdd ib_buf 50u
xvco tankp tankn vctrl vvar1 vvar2 vvar3 ib en vdd 0 vco
xbank tankp tankn band0 band1 band2 band3 vmid vdd 0 bank
xdiv tankp tankn divp divn ib_div en vdd 0 cmldiv_a
xbuf tankp tankn clk_out_p clk_out_n ib_buf en vdd 0 outbuf
xload clk_out_p clk_out_n vdd 0 adc_clock_load
cw_divp divp 0 10f                    $ next divider stage, estimate
cw_divn divn 0 10f
cw_tankp tankp 0 8f                   $ wire estimate, 40 um of Metal5
cw_tankn tankn 0 8f
END
  [ "$padding" = 0 ] || echo "xpad tankp tankn cap_cmim w=${side}u l=${side}u"
  [ "$lcoil" = 0 ] || echo "xcoil tankp tankn vdd_tank coil l=$lcoil"
}

# The cells' own capacitance at band 8 and vctrl 0.6 V, from the admittance at 6.4 GHz
write_tank 0 0 8 0.6 1 1.6e-3 > "$dir/cells.inc"
cat > "$dir/cells.sp" <<END
tank cells alone
.include $dir/cells.inc
rdcp vdd tankp 1k
rdcn vdd tankn 1k
ltp vdd tankp 1m
ltn vdd tankn 1m
iac tankn tankp dc 0 ac 1
.control
set num_threads=1
ac lin 1 $f0 $f0
let y = 1/(v(tankp)-v(tankn))
let c_ff = imag(y)/(2*pi*$f0)*1e15
echo "c_ff = \$&c_ff"
.endc
.end
END
simulate "$dir/cells.sp"
cells_ff=$(value_of "$dir/cells.log" c_ff)

# POINTS
table=$dir/table.txt
printf "%-6s %-6s %-5s %-6s %-6s %-6s %-7s %-6s %-6s %-6s %-5s %-8s %-6s %-6s\n" \
  c_pf l_nh q rp_ohm i_ma amp_v f_ghz p_mw flo_ghz fhi_ghz ftr_pct pn_dbc fom fom_t > "$table"

for c_pf in $capacitances; do
  padding=$(calc "$c_pf * 1000 - $cells_ff")
  if awk -v p=$padding 'BEGIN { exit !(p < 0) }'; then
    echo "tank_sweep: $c_pf pF is below the cells' own $cells_ff fF, skipped" >&2; continue
  fi
  lcoil=$(calc "1 / ((2 * 3.14159265 * $f0)^2 * $c_pf * 1e-12)")
  name=c$c_pf

  # Small-signal tank with the tail off, so the pair adds its capacitance but no gain
  write_tank "$padding" "$lcoil" 8 0.6 0 1.6e-3 > "$dir/$name.inc"
  cat > "$dir/${name}_ac.sp" <<END
tank impedance, $c_pf pF
.include $dir/$name.inc
iac tankn tankp dc 0 ac 1
.control
set num_threads=1
ac lin 801 $(calc "0.6 * $f0") $(calc "1.4 * $f0")
let zmag = mag(v(tankp)-v(tankn))
set wr_singlescale
set wr_vecnames
wrdata $dir/${name}_ac.dat zmag
.endc
.end
END
  simulate "$dir/${name}_ac.sp"
  read -r rp q < <(awk 'NR > 1 { f[++n] = $1; z[n] = $2; if ($2 > zmax) { zmax = $2; k = n } }
    END {
      h = zmax / sqrt(2)
      for (i = k; i > 1 && z[i] > h; i--) ; lo = f[i] + (h - z[i]) * (f[i+1] - f[i]) / (z[i+1] - z[i])
      for (j = k; j < n && z[j] > h; j++) ; hi = f[j-1] + (h - z[j-1]) * (f[j] - f[j-1]) / (z[j] - z[j-1])
      printf "%.2f %.3f\n", zmax, f[k] / (hi - lo)
    }' "$dir/${name}_ac.dat")

  # Tail current toward the target amplitude, then the two ends of the tuning range
  itail=$(calc "$amplitude_target * 3.14159265 / (4 * $rp) * 1.5")
  oscillate() {  # tag band vctrl: prints f_hz amp_v power_w
    local deck=$dir/${name}_$1.sp
    local period
    period=$(calc "1 / $f0")
    {
      echo "oscillator, $c_pf pF, band $2, vctrl $3 V"
      write_tank "$padding" "$lcoil" "$2" "$3" 1 "$itail"
      cat <<END
ikick tankn tankp pulse(0 0.5m 0.1n 20p 20p 60p 1)
.control
set num_threads=1
option method=trap
tran $(calc "$period / 50") 20n 0 $(calc "$period / 50")
let vdiff = v(tankp)-v(tankn)
meas tran vmax max vdiff from=16n to=20n
meas tran vmin min vdiff from=16n to=20n
meas tran isupply avg i(vsupply) from=16n to=20n
let amp_v = (vmax - vmin)/2
let power_w = (isupply + $(calc "$itail / $mirror_ratio"))*$vdd
echo "amp_v = \$&amp_v"
echo "power_w = \$&power_w"
set wr_singlescale
set wr_vecnames
wrdata $dir/${name}_$1.dat vdiff
.endc
.end
END
    } > "$deck"
    simulate "$deck"
    local f
    "$measure" freq "$dir/${name}_$1.dat" vdiff --from 12e-9 > "$dir/${name}_$1.freq"
    f=$(value_of "$dir/${name}_$1.freq" freq_hz)
    echo "$f $(value_of "${deck%.sp}.log" amp_v) $(value_of "${deck%.sp}.log" power_w)"
  }
  for ((k = 0; k < iterations; k++)); do
    oscillate mid 8 0.6 > "$dir/point.txt"
    read -r f amp power < "$dir/point.txt"
    if [ $k -lt $((iterations - 1)) ]; then
      itail=$(calc "$itail * (($amplitude_target / $amp > 2) ? 2 : ($amplitude_target / $amp < 0.5) ? 0.5 : $amplitude_target / $amp)")
    fi
  done
  oscillate high 0 0.9 > "$dir/point.txt"
  read -r f_high _ _ < "$dir/point.txt"
  oscillate low 15 0.3 > "$dir/point.txt"
  read -r f_low _ _ < "$dir/point.txt"
  range=$(calc "200 * ($f_high - $f_low) / ($f_high + $f_low)")
  "$measure" leeson --f0 "$f" --q "$q" --amp "$amp" --rp "$rp" --pdc "$power" \
      --offset 1e6 --noise-factor $noise_factor --temp 27 --range "$range" > "$dir/point.txt"
  pn=$(value_of "$dir/point.txt" pn_dbc); fom=$(value_of "$dir/point.txt" fom_db); fom_t=$(value_of "$dir/point.txt" fom_t_db)

  printf "%-6s %-6.3f %-5.2f %-6.0f %-6.3f %-6.3f %-7.4f %-6.3f %-6.3f %-6.3f %-5.1f %-8.2f %-6.1f %-6.1f\n" \
    "$c_pf" "$(calc "$lcoil * 1e9")" "$q" "$rp" "$(calc "$itail * 1e3")" "$amp" "$(calc "$f / 1e9")" \
    "$(calc "$power * 1e3")" "$(calc "$f_low / 1e9")" "$(calc "$f_high / 1e9")" "$range" "$pn" "$fom" "$fom_t" >> "$table"
done

# CHOICE
# Coverage 5.95 to 6.90 GHz and Leeson at most -111 dBc/Hz at 27 C, then the
# best FoM_T. The 2 dB to the -109 target at the worst corner cover 125 C
# (1.2 dB) and the amplitude and Q at the slow corner.
echo "cells_ff = $cells_ff"
cat "$table"
awk 'NR > 1 && $9 <= 5.95 && $10 >= 6.90 && $12 <= -111 && (best == "" || $14 > best) { best = $14; c = $1; l = $2; i = $5 }
  END { if (c == "") { print "chosen = none"; exit 1 } print "chosen_c_pf = " c; print "chosen_l_nh = " l; print "chosen_itail_ma = " i }' "$table" \
  | tee "$dir/choice.txt"
