# Shared by the command benches: deck writing, ngspice runs and figure lines.
# Expects root, dir, header and netlist to be set by the caller.

stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

source "$root/benches/lib/ngspice.sh"

# BENCH TIME
# Wall minutes since the bench started, and the CPU minutes of the bench and of
# every run that it has waited for, which is what the CI budget counts.
bench_minutes() {
  times > "$dir/.times"
  "${measure:-$root/build/bin/pllmeasure}" run-time "$dir/.times" --wall-seconds $SECONDS
}

# FIGURES
figure_of() {  # name: the value of 'name = value' on stdin
  local name equals value rest found=1
  while read -r name equals value rest || [ -n "$name" ]; do
    [[ $name == "$1" && $equals == "=" ]] || continue
    echo "$value"
    found=0
  done
  [ $found = 0 ] || { echo "no figure $1 in the measurement's output" >&2; return 1; }
}
figure_line() {  # log name: prints 'name = value' from an echo in the log
  local name equals value rest last=
  [ -r "$1" ] || { echo "no figure $2 in $1" >&2; return 1; }
  while read -r name equals value rest || [ -n "$name" ]; do
    [[ $name == "$2" && $equals == "=" ]] && last=$value
  done < "$1"
  [ -n "$last" ] || { echo "no figure $2 in $1" >&2; return 1; }
  echo "$2 = $last"
}

# DECKS
kick() {  # tank start offset from vdd
  "${measure:-$root/build/bin/pllmeasure}" tank-kick --vdd $vdd --offset $1 | figure_of tank_v
}
deck_head() {  # title
  echo "$1"
  deck_includes
}
deck_includes() {
  cat <<END
.include $header
.include $netlist
.include $root/benches/lib/coil.sp
.include $root/benches/lib/adc_clock_load.sp
.include $root/benches/lib/bias_load.sp
.include $root/benches/lib/oscillator_circuit.sp
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
END
}

# A plain deck of benches/ with this run's models and cells, and its .param
# values given as name=value.
plain_deck() {  # source file [name=value ...]
  local source=$1 file=$2 pair
  shift 2
  {
    head -n 1 "$source"
    deck_includes
    for pair in "$@"; do echo ".param $pair"; done
    tail -n +2 "$source"
  } > "$file"
}

# OSCILLATOR TEST CIRCUIT
# Every deck that measures the oscillator instances oscillator_circuit through
# oscillator_lines. A run starts from a small kick, and its frequency is taken
# from osc_from on, once the amplitude has settled, which pllmeasure checks.
# vctrl and the varactor gates still drift by about 0.2 MHz/ns there, as they
# settle behind R1 and the gate resistors, so every bench takes the same window.
osc_step=3.1p                 # 50 steps a cycle at 6.4 GHz
osc_stop=3.0e-9
osc_from=2.5e-9               # the swing moves by 0.4 % across the window at ss_hot, band 15 at 0.3 V
osc_settled_pct=1

oscillator_lines() {  # band vctrl [port=node ...]: the test circuit, its sources and its kick
  local band=$1 vc=$2 pair bit
  shift 2
  local -A node=([en]=vdd [tail_bypass]=0 [load_en]=vdd [ct]=vdd [vdd_osc]=vdd [ib_out]=ib_vco [ib_in]=ib_vco)
  for pair in "$@"; do node[${pair%%=*}]=${pair#*=}; done
  echo "xosc tankp tankn vctrl_source band0 band1 band2 band3 ${node[en]} ${node[tail_bypass]} ${node[load_en]} ${node[ct]} ${node[vdd_osc]} ${node[ib_out]} ${node[ib_in]} vdd 0 oscillator_circuit"
  for bit in 0 1 2 3; do echo "vb$bit band$bit 0 {$(( band >> bit & 1 ))*vdd}"; done
  echo "vctl vctrl_source 0 $vc"
  echo ".ic v(tankp)=$(kick -0.05) v(tankn)=$(kick 0.05)"
}

oscillator_measure() {  # wrdata file with vdiff: freq_hz, half_cycles, amp_v and amp_change_pct lines
  "${measure:-$root/build/bin/pllmeasure}" freq "$1" vdiff --from $osc_from --settled $osc_settled_pct --edges both
}

# The whole loop of every loop deck: pll.sp with the coil, the converter's
# clock load and the logic inputs' wires, its tail_bypass on the given node and
# the bench-side sources between them.
loop_lines() {  # tail_bypass_node sources_lines
  cat <<END
.include $stdcells
.include $root/analog/pll.sp
.include $root/benches/lib/loop_sources.sp
xpll ref_in tankp tankn clk_out_p clk_out_n vctrl fref fdiv div64 clk_logic b0 b1 b2 b3 t0 t1 t2
+ pump_en pfd_rst preset vco_en $1 div_release vdd 0 pll
xcoil tankp tankn vdd coil
xload clk_out_p clk_out_n vdd_load 0 adc_clock_load
$2
cw_div64 div64 0 20f                  \$ logic input and 200 um of wire, estimate
cw_clk_logic clk_logic 0 20f          \$ logic clock tree input, estimate
END
}

band_bits() {  # band: the sources' b0 to b3 parameters
  echo "b0=$(( $1 & 1 ? 1 : 0 )) b1=$(( $1 & 2 ? 1 : 0 )) b2=$(( $1 & 4 ? 1 : 0 )) b3=$(( $1 & 8 ? 1 : 0 ))"
}

write_loop_deck() {  # file band vctrl_preset ref_delay pfd_release stop [ref_hz [shift shift_from shift_to]]
  local file=$1 band=$2 vc=$3 delay=$4 pfd_release=$5 stop=$6 ref_hz=${7:-$reference_hz} power_from
  local walk="shift=${8:-0} shift_from=${9:-1} shift_to=${10:-2}"
  power_from=$("${measure:-$root/build/bin/pllmeasure}" power-window --stop $stop | figure_of from_s)
  {
    deck_head "gamlock loop, band $band, preset $vc V"
    loop_lines 0 "xsources ref_in b0 b1 b2 b3 t0 t1 t2 pump_en pfd_rst preset vco_en div_release vdd 0 loop_sources
+ params: ref_delay=$delay ref_hz=$ref_hz release_at=$transistor_release_at pfd_release_at=$pfd_release $walk
+ $(band_bits $band)
+ t0=1 t1=1 t2=0"
    cat <<END
* The filter's zero capacitor starts at the preset voltage as well.
.ic v(tankp)=$(kick -0.05) v(tankn)=$(kick 0.05) v(vctrl)=$vc v(xpll.xlpf.zero)=$vc
.control
save v(ref_in) v(fref) v(fdiv) v(vctrl) v(xpll.xlpf.zero) v(tankp) v(tankn) i(vdd) v(vdd)
tran $step $stop 0 $step
let vdiff = v(tankp)-v(tankn)
let supply_power = -i(vdd)*v(vdd)
meas tran power_w avg supply_power from=$power_from to=$stop
let power_mw = power_w*1000
echo "power_mw = \$&power_mw"
set wr_singlescale
set wr_vecnames
wrdata ${file%.sp}.dat v(ref_in) v(fref) v(fdiv) v(vctrl) v(xpll.xlpf.zero) vdiff
.endc
.end
END
  } > "$file"
}
