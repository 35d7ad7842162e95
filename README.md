# gamlock

gamlock is a 6.4 GHz integer-N LC PLL on IHP SG13G2 that clocks the sampler of a high-speed ADC. It multiplies a 195 to 205 MHz reference by 32, so the output spans 6.24 to 6.56 GHz, with a nominal loop bandwidth of 4 MHz. Every analog block is built from 1.2 V sg13_lv devices, the kit's cap_cmim and rppd, and kit standard cells, as hand-written SPICE subcircuits (one block a file in `analog/`). The logic that calibrates and supervises the loop is synthesisable SystemVerilog in `rtl/`, and a C++ loop model built around the Verilated logic gives the loop's dynamics, lock time and jitter.

```
 ref_in -> refbuf -+---------------------------> pfd --up/dn--> cp --> lpf --vctrl--+
                   |                               ^  pfd_rst     ^ trim  ^ preset    |
                   +-> tspc2 -> clk_logic          | fdiv 200 MHz |       |           v
                                                   |              pump_en              vco + bank <- band[3:0]
                     div64 <- tspc2 <- tspc2 <- tspc2 <- tspc2 <- c2s <- cmldiv_b <- cmldiv_a <-+  (coil outside)
                                        (div_release)                                          +-> outbuf -> clk_out_p/n
 bias (V/R referenced) and varbias feed every block; the logic drives band, icp_trim, pump_en,
 pfd_rst, preset, vco_en, tail_bypass and div_release through kit buffers, and counts div64 against clk_logic
```

## Design

The oscillator is a class-B cross-coupled NMOS pair with a tail mirror, MOS varactors of sg13_lv_nmos (rfmode=1) in three groups, and a 4-bit binary cap_cmim bank, the one drawn block (see Capacitor bank under Results). The coil is a pi model with Q = 10 at 6.4 GHz (`benches/lib/coil.sp`), kept outside every block. The tank's fixed capacitance came from a sweep at 6.4 GHz that trades FoM against FoM_T (`make tank-sweep`, recorded in [doc/tank_sweep.md](doc/tank_sweep.md)). The varactor groups are biased at vdd/2, 0.7·vdd and vdd, which spreads their turnovers over the control range, so the local gain dF/dV stays inside the loop-gain window at every lock point. The tail mirror has a ratio of 10 and a 300 kΩ, 9.6 pF filter with its pole near 45 kHz, and a bypass switch, driven by the logic's tail_bypass output, shorts the filter resistor through standby and the 0.3 µs restart, so the tail current settles inside the restart time and every standby, short or long, ends with the same restart.

The divider is two CML /2 stages, a CML-to-CMOS converter and three TSPC /2 stages. The phase detector is a tristate PFD of the project's own dynamic latches. When both are set, one common turn-off node switches both pump switches off through one own NOR2 driver each, and only then clears the latches, so the latches' reset time stays out of the pulses. The pump steers its currents between vctrl and a dump node held by a buffer at vctrl, and a full-size replica amplifier sets the up current equal to the down current at the present vctrl. Each dump switch closes before its output switch opens and opens after it closes, so a source always has a path. The filter is R1 = 8.8 kΩ, C1 = 24 pF and C2 = 1.2 pF of rppd and cap_cmim, and the preset ties both vctrl and C1's node to vmid through their own switches. The bias holds half of vdd across an rppd resistor of R1's width, so Icp·R1 is a resistor ratio times vdd.

The logic runs on clk_logic (the reference halved, 100 MHz). After reset it starts the oscillator, runs a binary band search from the MSB with vctrl preset to vmid, counts the neighbour across the last decision and keeps the nearer band, then releases the pump and watches the lock. A 128-cycle count of the binary steps resolves 50 MHz, more than a band step, so when the neighbour's 256-cycle count falls on the same side of the target as the last band, the search counts one band further until the pair straddles the target. A loss of lock retries the band once and then searches once more before cal_fail is set. An end band (0 or 15) fails at once only after a fresh search at the present reference has chosen it. Standby holds the band code, tristates the pump, holds the detector and dividers in reset and turns the oscillator off. tail_bypass is high in off, start-up, standby and restart. On exit the detector, the dividers and the pump are released on one logic edge, and two kit flip-flops pass the detector reset and the divider release on at the next rising reference edge. div8 is armed by a clock-high phase and div16 and fdiv reset high, so the first feedback edge falls one reference period after that edge and the first comparison pairs it with a reference edge within ±0.5 ns at every corner (note on release timing after standby).

### Logic ports

| port | direction | meaning |
|---|---|---|
| clk_logic | in | reference / 2, 100 MHz |
| rst_n | in | asynchronous reset, released synchronously |
| div64 | in | output / 64 from the divider |
| reg_addr[2:0], reg_wdata[7:0], reg_we | in | register port, written on the rising edge of clk_logic |
| reg_rdata[7:0] | out | register read, combinational from reg_addr |
| band[3:0] | out | bank code, higher code is lower frequency |
| icp_trim[2:0] | out | pump current, 0.6 to 1.6 of nominal |
| pump_en, pfd_rst, preset, vco_en, tail_bypass, div_release | out | loop controls |
| lock, cal_fail | out | status |

### Registers

| addr | register | contents | reset |
|---|---|---|---|
| 0 | CTRL | bit 0 enable, bit 1 standby, bit 2 manual band, bit 3 restart search (reads 1 for one cycle) | 0x01 |
| 1 | BAND | bits 3:0 manual band code; reads the band in use | 8 |
| 2 | PUMP | bits 2:0 icp_trim | 3 |
| 3 | STATUS | bit 0 lock, bit 1 loss of lock (sticky, cleared by writing 1), bit 2 cal_fail, bits 7:4 state | 0 |
| 4 | COUNT | last signed count error, saturating | 0 |

The state codes are 0 off, 1 start-up, 2 search, 3 hold, 4 arm, 5 acquire, 6 locked, 7 preset, 8 standby, 9 restart and 10 fail. Unused addresses read 0.

### Model and estimators

The loop model (`src/model/`, tool `pllmodel`) is event driven. It integrates the oscillator phase from the measured f(band, vctrl), runs the tristate detector with its measured reset pulse, opens and closes the pump's two switches a measured lag behind the detector's states (the up switch a skew behind the down switch, both from the centroid and first moment of the pump current in the block runs), takes the pump's up and down currents against vctrl, solves the filter exactly between events and clocks the Verilated logic on clk_logic and div64 edges. Its parameter file is written at each corner by the block measurements of `benches/lib/blocks.sh`. The linear analysis gives the closed-loop -3 dB bandwidth of G/(1+G) and the phase margin at the open-loop unity-gain crossover, at every band and at every vctrl where that band's frequency lies inside 6.24 to 6.56 GHz.

The phase-noise estimator (`pllnoise isf`) takes the impulse sensitivity function from charge kicks in one transient and each device's noise from .noise at 16 frozen bias points of the cycle, and gives the 1/f² and 1/f³ noise by source. The bias path (tail gate, varactor taps and gates, vmid) is kicked in a separate slow-port run in every band that can lock. The jitter estimator (`plljitter`) shapes each source's noise by its transfer to the output and integrates from 10 kHz to 100 MHz. Its figures are estimates from simulated sensitivities and device noise, never from a noiseless transient, and the reference is taken as noiseless.

## Results

The capacitor bank is simulated as extracted from its drawn layout (capacitance only) in every bench of the loop configuration that holds it: vco, phase_noise, model, loop and pfd_cp. Every other block is simulated from its schematic. The source column says whether each figure comes from the model, the schematic or extracted layout. The corners are tt (1.2 V, 27 °C), ss_hot (slow devices, slow passives, 1.14 V, 125 °C) and ff_cold (fast devices, fast passives, 1.26 V, -40 °C). The table below and the loop model's come from the clean-clone `.ci/run` of commit d5889b1 (2 cores, green, SIGNOFF PASS for gamlock and the bank). The other tables still give that of commit 8efecc6, before the standby and relock design, except where a table names another run; they have not been compared with the later run.

| row | limit | tt | ss_hot | ff_cold | source, bench |
|---|---|---|---|---|---|
| band_low | ≤ 6.24 GHz | 5.919 | 5.737 | 6.079 | schematic with the extracted bank, vco |
| band_high | ≥ 6.56 GHz | 6.838 | 6.701 | 6.936 | schematic with the extracted bank, vco |
| band_overlap | ≥ 30% | 276 | 214 | 343 | schematic with the extracted bank, vco |
| phase_noise | ≤ -104 dBc/Hz | -108.6 | -106.3 | -109.6 | ISF estimate from runs of the schematic with the extracted bank, phase_noise |
| static_phase_error | ≤ 30 ps, 10 samples | 13.8 | 6.4 | 2.1 | schematic, pfd_cp (samples at tt; no mismatch at ss_hot and ff_cold) |
| reference_spur | ≤ -42 dBc, 10 samples (stretch -45) | -61.5 | -57.7 | -67.7 | schematic, pfd_cp (samples at tt; no mismatch at ss_hot and ff_cold) |
| bandwidth_low | ≥ 3 MHz, closed-loop -3 dB | 3.29 | 3.15 | 3.18 | model fed by runs with the extracted bank, model |
| bandwidth_high | ≤ 6 MHz, closed-loop -3 dB | 5.28 | 5.13 | 5.64 | model fed by runs with the extracted bank, model |
| phase_margin | ≥ 55° | 63.1 | 66.0 | 58.8 | model fed by runs with the extracted bank, model |
| jitter | ≤ 1.5 ps rms (stretch 1.1) | 0.30 | 0.39 | 0.24 | model estimate from device noise, model |
| cold_lock | ≤ 20 µs | 11.2 | 11.3 | 13.2 | model around the Verilated logic, model |
| relock | ≤ 2 µs | 0.80 | 0.91 | 0.76 | model around the Verilated logic, with the release, restart and leakage measured on the schematic with the extracted bank, model (0.80, 0.89, 0.76 after a 0.25 µs standby; transistor exits in the note on the standby exits on transistors) |
| lock_typical, lock_corners | ≤ 2 ps | 0.34 | 0.01 | 0.84 | settling run (behavioural oscillator on the model's curve of runs with the extracted bank, other blocks schematic), loop |
| model_phase_step | ≤ 20% | 13.1 | 14.2 | 13.0 | model on its own parameter file against the settling run, loop |
| model_reference_step | ≤ 20% | 14.4 | 13.4 | 16.1 | model on its own parameter file against the settling run, loop |
| power | ≤ 40 mW at tt | 15.2 | | | schematic with the extracted bank, loop (ten transistor cycles) |
| logic_bench | 0 failures | 0 | | | model around the Verilated logic, logic |
| logic_reset | 0 unknown outputs | 0 | | | Icarus, logic |
| logic_setup | ≥ 0 ns | 1.37 | | | routed logic at the kit's slow and fast Liberty corners with a 5% derate, flow |
| logic_hold | ≥ 0 ns | 0.070 | | | routed logic at the kit's slow and fast Liberty corners with a 5% derate, flow |
| logic_routing | 0 violations | 0 | | | routed logic, flow |
| logic_power | ≤ 2 mW | 1.20 | | | routed logic at the typical Liberty corner, 100 MHz, flow |
| bank_linearity | ≤ 0.5 LSB | 0.040 | 0.037 | 0.043 | extracted, bank (signoff/bank.toml) |
| preset_settle (the project's own) | ≤ 1000 ns | 699 worst over every corner at -40 and 125 °C, 1.14 and 1.26 V | | | schematic, lpf |

The static phase error and the spur with mismatch are judged at tt, where signoff draws the ten samples. The flow rows have no transistor corner and are printed under tt. The power goal, the analog power at tt and the routed logic's together, is 16.4 mW against 40 mW. Every row is met; the pending list holds the parts not built yet, the plan targets not met and the bench items.

### Capacitor bank

The bank is the one drawn block. `layout/bank.py` draws it with the kit's own PCells for cap_cmim, rppd and the MOS devices (`make layout` writes `build/gds/bank.gds`, which is never committed), and signoff extracts its capacitance with Magic for every bench of `signoff/gamlock.toml`. The two tank rails run on TopMetal2 over the two rows of units, which are mirrored about the differential axis, and leave at the left end toward the core and coil. Each unit has its own switch, one 10 µm finger under the unit on the axis, whose two switch nodes climb straight to the Metal5 bottom plates of their side. The band lines run on Metal4 between the switches and the units, and the bias resistors lie outside the unit rows, reached from the plates on Metal5. The band lines, vmid and the supplies come in at the right end, where the four bit controls sit, and a substrate ring surrounds the bank. The cell measures 99.1 × 93.2 µm (9236 µm²), most of it the 30 bias resistors of 50 kΩ.

![bank layout](doc/bank_layout.png)

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| dnl_lsb, largest step error over the mean step | 0.040 LSB | 0.037 LSB | 0.043 LSB | at most 0.5 LSB |
| mean step (smallest to largest) | 6.18 fF (5.96 to 6.43) | 6.97 fF (6.73 to 7.23) | 5.39 fF (5.18 to 5.62) | |
| differential capacitance at code 0 and code 15 | 76.9 and 169.7 fF | 80.7 and 185.2 fF | 73.2 and 154.0 fF | |
| Q at code 0 and code 15 | 57.8 and 39.0 | 63.8 and 26.0 | 53.2 and 50.8 | |

The bank bench (`benches/bank.sp`, in `signoff/bank.toml`) drives the extracted bank alone differentially at 6.4 GHz, with its tank nodes at vdd and vmid through the bias block's 6 kΩ, and writes the admittance at every code. `pllmeasure bank` turns the table into the figures above. The kit's DRC deck finds no violation and LVS matches every device and port. Magic's extraction holds 577 fF of wiring capacitance, 232 fF of it between floating pieces of the bias resistors and the substrate and most of the rest on the mid and band lines, which carry no signal. The drawing raised the capacitance at code 0 by about 17 fF over the schematic and cut the mean step from 5.82 to 5.10 fF at tt. The switches became one finger a unit and the pull-downs on the switch nodes gave way to a pull-down of mid in each bit's control, and the fixed tank capacitor went from 170 to 163 fF to centre the bands again (note on the drawn bank's wiring). The rows that the bank bears on moved as below, from the clean-clone CI of commit 486bb2d (schematic bank, 170 fF tank capacitor) to that of c5b02b2 (extracted bank, 163 fF). Every row still holds at every corner.

| row | 486bb2d, tt / ss_hot / ff_cold | c5b02b2, tt / ss_hot / ff_cold |
|---|---|---|
| band_low | 5.982 / 5.798 / 6.145 GHz | 5.988 / 5.809 / 6.146 GHz |
| band_high | 6.875 / 6.730 / 6.982 GHz | 6.783 / 6.639 / 6.889 GHz |
| band_overlap | 308 / 240 / 386% | 353 / 278 / 439% |
| phase_noise | -108.6 / -106.0 / -109.4 dBc/Hz | -108.6 / -106.3 / -109.5 dBc/Hz |
| bandwidth_low | 3.23 / 3.06 / 3.03 MHz | 3.24 / 3.02 / 3.05 MHz |
| cold_lock | 13.7 / 11.5 / 11.1 µs | 10.9 / 11.5 / 11.1 µs |
| lock_typical, lock_corners | 0.95 / 1.46 / 0.16 ps | 1.08 / 1.03 / 0.39 ps |
| model_phase_step | 10.3 / 10.8 / 6.5% | 9.2 / 14.2 / 9.9% |
| model_reference_step | 17.3 / 18.0 / 15.6% | 17.4 / 18.0 / 16.1% |
| power | 14.7 mW | 14.7 mW |

Two planted faults live in the bank's configuration. Bits 0 and 1 crossed in both the schematic and the drawing give dnl_lsb = 2.04 at ff_cold and fail bank_linearity, and the last unit of bit 3 on the tankp side left off its Metal5 strap fails LVS. The loop configuration keeps the two faults of the pump filter and the logic. The loop configuration simulates the netlist of `make extract`, in which `netreduce` folds those floating pieces into the capacitances between the nets they touch and merges the identical unit switches, resistors and capacitors, which ngspice scales exactly by m (same note). The bank's schematic carried no wire estimates of its own, and the top level's estimates of the tank, band and vctrl wires outside the bank stay.

### Oscillator

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| lowest frequency of the slowest band (vctrl 0.3 V) | 5.919 GHz | 5.737 GHz | 6.079 GHz | at most 6.24 GHz |
| highest frequency of the fastest band (vctrl vdd - 0.3 V) | 6.838 GHz | 6.701 GHz | 6.936 GHz | at least 6.56 GHz |
| smallest overlap of adjacent bands, share of the band step | 276% | 214% | 343% | at least 30% |
| local gain dF/dV over every lock point, lowest and highest (model bench) | 243 to 408 MHz/V | 256 to 432 MHz/V | 228 to 395 MHz/V | |
| largest deviation of a step's local gain from its band's mean (model bench, band) | 18.8% (7) | 19.3% (6) | 23.9% (7) | |
| pushing dF/dI of the tail near the 6.4 GHz lock point (band, vctrl) | -27.1 MHz/mA (6, 0.563 V) | +14.1 MHz/mA (3, 0.514 V) | -56.6 MHz/mA (9, 0.599 V) | |
| differential amplitude, every band at both ends | 0.63 to 0.85 V | 0.44 to 0.69 V | 0.81 to 1.01 V | |
| differential amplitude inside 6.24 to 6.56 GHz (model bench) | 0.70 to 0.78 V | 0.55 to 0.65 V | 0.84 to 0.92 V | |
| oscillator power, largest band | 2.72 mW | 2.13 mW | 3.44 mW | |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| of tank, bank, varactor, divider and buffer devices | 1.23 V | 1.16 V | 1.29 V | at most 1.32 V at ff_cold |

Every bench that measures the oscillator uses one test circuit, `benches/lib/oscillator_circuit.sp`: the bias block, the varactor bias, the oscillator, the bank and the coil, the first divider with an estimate of its next stage, and the output buffer into the converter's clock load, with vctrl behind R1 (8.8 kΩ) and 1.2 pF beside the varactors (the filter's C2 was 1.2 pF when the test circuit was built and is 0.64 pF now; the circuit has not been changed with it). Every run starts from a 50 mV kick and lasts 3.0 ns at 3.1 ps steps, and its frequency is taken from 2.5 ns on, once the amplitude has settled, which `pllmeasure freq --settled` checks. The slow nodes (vctrl and the varactor gates behind their resistors) still drift by about 0.2 MHz/ns there, so the settled oscillator in the loop runs about 3 MHz lower at the same vctrl (note on the one oscillator test circuit). The vco bench (`benches/vco_bench.sh`) runs every band at both ends of the control range, two runs at a time. The stress figures come from these runs. The pushing pair runs in the band whose straight line between its ends puts 6.4 GHz nearest vctrl 0.6 V, at that vctrl. The local gain and the amplitude over the lock ranges come from the model bench's oscillator table (0.1 V steps wherever a band lies within 40 MHz of 6.24 to 6.56 GHz). The window for the local gain is 0.70 to 1.43 of Icp·R1·335 MHz/V over the corner's Icp·R1 (gamlock architecture, section Oscillator); its bounds in MHz/V have not been worked out again since the pump current was raised to 214 µA.

### Phase noise

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| ISF estimate at 1 MHz, worst band that can lock at 6.24 or 6.56 GHz | -108.6 dBc/Hz | -106.3 dBc/Hz | -109.6 dBc/Hz | at most -104 dBc/Hz |
| worst case (band, frequency, vctrl) | 4, 6.560 GHz, 0.727 V | 7, 6.241 GHz, 0.697 V | 7, 6.560 GHz, 0.826 V | |
| Leeson's equation in the same case (measured Q and amplitude, F = 3) | -112.0 dBc/Hz | -108.8 dBc/Hz | -114.3 dBc/Hz | |
| varactor gate resistors | -112.3 | -110.4 | -113.2 | |
| cross-coupled pair | -116.8 | -112.8 | -115.9 | |
| coil | -117.1 | -113.8 | -119.7 | |
| tail filter | -118.9 | -117.7 | -120.6 | |
| varactor bias taps | -119.4 | -121.1 | -122.9 | |
| tail device | -119.2 | -118.9 | -120.7 | |
| bank switches and wiring | -129.8 | -121.4 | -129.2 | |
| bias block | -133.6 | -130.2 | -134.2 | |

The phase_noise bench (`benches/phase_noise_bench.sh`) finds every band that can lock at 6.24 and at 6.56 GHz (five at tt, two to six at the other corners) and its lock vctrl. The tank's kick run and the 16-point .noise run once for each target, in the band whose lock vctrl lies nearest 0.6 V, and that band's tank sources serve the other bands of the same target. In a run with the tank part done in every band the tank sources of one target agreed within 0.34 dB. The bias path is kicked in every band. The source lines are in dBc/Hz for the worst case.

The tank sweep (`make tank-sweep`, tt) chose C = 0.40 pF and L = 1.546 nH before the varactor and bank changes, and has not been rerun since. Its -111.1 dBc/Hz is Leeson's equation.

### Detector and pump

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| static phase error, worst of vctrl 0.3 V, vmid and vdd - 0.3 V, no mismatch | 2.5 ps | 6.4 ps | 2.0 ps | |
| static phase error, worst of 10 mismatch samples (three voltages each) | 13.3 ps | | | at most 30 ps |
| reference spur, worst of the three voltages, no mismatch | -63.2 dBc | -57.7 dBc | -67.7 dBc | at most -42 dBc (stretch -45) |
| reference spur, worst of 10 mismatch samples | -62.3 dBc | | | at most -42 dBc |
| highest local gain over the control range, used for the spur, and the swing it is taken at | 456 MHz/V, 0.63 V | 476 MHz/V, 0.44 V | 436 MHz/V, 0.81 V | |
| both pump switches on | 277 ps | 380 ps | 205 ps | |
| pump current at vmid, reset trim, from the bias block, as the staircase's slope | 165 µA | 131 µA | 217 µA | |

The pfd_cp bench (`benches/pfd_cp_bench.sh`) drives the detector through refbuf and the feedback TSPC stages with their real loads, feeds the pump from the bias block and puts the oscillator's varactor network on vctrl. For each of the three control voltages it steps the reference offset around zero net charge and fits the offset for zero charge, the both-on time and the control ripple. The spur takes the ripple's fundamental and the highest local gain, which a small deck measures from the varactor network's capacitance slope at 6.56 GHz, driven at the swing of one run of the oscillator test circuit in band 15 at 0.3 V, the smallest swing of every band (osc_amp_v). The figures without mismatch come from `signoff sim signoff/gamlock.toml pfd_cp --samples 0`. The ten mismatch samples come from the clean-clone CI run named under Results, and run at tt with the kit's mismatch models and signoff's fixed seeds. Their static error spreads from 1.6 to 13.3 ps. Over 30 seeds (`make pfd-seeds`, 8efecc6) the worst was 15.5 ps at tt and 22.4 ps at ss_hot, and mean + 3σ 19.97 and 27.44 ps (note on the static phase error over many seeds).

### Loop model

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| smallest bandwidth, closed-loop -3 dB (band, vctrl) | 3.29 MHz (6, 0.30 V) | 3.15 MHz (7, 0.84 V) | 3.18 MHz (7, 0.30 V) |
| largest bandwidth, closed-loop -3 dB (band, vctrl) | 5.28 MHz (4, 0.64 V) | 5.13 MHz (2, 0.64 V) | 5.64 MHz (7, 0.67 V) |
| smallest phase margin | 63.1° | 66.0° | 58.8° |
| local gain over the lock points | 243 to 408 MHz/V | 256 to 432 MHz/V | 228 to 395 MHz/V |
| jitter, 10 kHz to 100 MHz (worst lock point) | 0.30 ps | 0.39 ps | 0.24 ps |
| of which pump | 274 fs | 356 fs | 218 fs |
| of which filter resistor | 77 fs | 100 fs | 50 fs |
| of which oscillator | 62 fs | 85 fs | 72 fs |
| of which bias block | 56 fs | 67 fs | 29 fs |
| of which divider, detector, reference buffer, output buffer | 25, 10, 8, 4 fs | 49, 16, 12, 5 fs | 12, 5, 4, 3 fs |
| cold lock at 195, 200, 205 MHz | 11.21, 10.91, 10.61 µs | 11.29, 11.07, 10.78 µs | 11.13, 10.86, 13.20 µs |
| worst cold lock: start-up, search, settling | 1.05, 9.64, 0.52 µs | 1.05, 9.64, 0.60 µs | 1.00, 11.75, 0.45 µs |
| lock flag after enable, worst reference | 13.3 µs | 13.3 µs | 15.3 µs |
| first feedback edge after release against its reference edge, earliest and latest over the 1.6 GHz phase (release deck) | -340 and +289 ps | -142 and +488 ps | -485 and +144 ps |
| lock points of highest and lowest vctrl (band, vctrl, reference) | 8, 0.701 V, 198.41 MHz; 7, 0.507 V, 197.78 MHz | 5, 0.673 V, 198.09 MHz; 1, 0.469 V, 203.00 MHz | 11, 0.735 V, 198.63 MHz; 7, 0.535 V, 201.75 MHz |
| leakage on vctrl in standby at those points (positive: drawn out) | -0.04 and -0.24 nA | -1.25 and -1.85 nA | -0.13 and -0.71 nA |
| relock after 100 µs of standby, slowest case | 0.80 µs | 0.91 µs | 0.76 µs |
| relock after 0.25 µs of standby, slowest case | 0.80 µs | 0.89 µs | 0.76 µs |
| slowest case after 100 µs: lock point, release error, largest vctrl excursion, restart offset at release | low, -340 ps, 144 mV, +0.25 MHz | high, +488 ps, 171 mV, -0.11 MHz | low, -485 ps, 227 mV, +1.25 MHz |
| whole bench, CPU | 13.3 minutes | 12.4 minutes | 14.0 minutes |

The model bench (`benches/model_bench.sh`) measures every block at the corner through `benches/lib/blocks.sh`: the oscillator's frequency and amplitude in every band at 0.1 V steps near the lock ranges (runs of the oscillator test circuit, shared between three ngspice processes, with the pump, filter and detector decks beside them), the pump's currents against vctrl from the bias block, the detector's reset pulse and offset through refbuf and the TSPC stages, the divider delay, the filter's values, the preset switches and the noise of every source. The linear analysis covers every band at every vctrl where it can lock inside 6.24 to 6.56 GHz, with the local gain there and the reset trim. Cold lock runs the Verilated logic from reset to the point where the phase error enters and stays within 10 ps. The jitter is the model's estimate from simulated device noise at the lock points of highest and lowest local gain, the worse of the two. The reference is noiseless in it, and a user adds the reference's own noise through the loop's transfer from the reference, which is 32·G/(1+G) with G the open-loop gain of the table's filter, pump and local gain.

The relock figures come from three more decks and the logic's standby controller. The release deck drives the divider chain and the two retimers from a 6.4 GHz sine at the tank's amplitude and searches the 1.6 GHz phase, adaptively to 5 ps, for the earliest and latest first feedback edge against its reference edge (release_error_min_ps and release_error_max_ps). The restart decks take the oscillator test circuit out of a 100 µs and a 0.25 µs standby as the logic does (vco_en, then tail_bypass 0.3 µs later) and give its frequency offset against time after vco_en. The leakage deck sweeps vctrl from 0 to vdd with the pump tristated. The pump's rows and the oscillator rows of the two lock bands reach from 0 to vdd, so a release that drives vctrl out of the control range follows the transistors. `pllmodel relock-points` runs the logic's own search over 6.24 to 6.56 GHz and keeps the lock points of highest and lowest vctrl; `pllmodel relock` locks each, holds it in standby for 100 µs (relock_us) or 0.25 µs (relock_short_us) with the measured leakage and the restart offset of the nearer standby, and times the exit from the logic leaving STANDBY until the phase error stays within 10 ps, at both ends of the release error. The slowest of the four cases is printed. `make standby-exit` runs the same exit on the whole transistor loop (note on the standby exits on transistors).

### Closed loop

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| settled phase error, largest distance from the mean over the 20 reference cycles before the reference step (settling run) | 0.34 ps | 0.01 ps | 0.55 ps | at most 2 ps |
| mean phase error over those cycles (positive: feedback late) | +2.4 ps | +5.4 ps | -1.7 ps | |
| model's curve and behavioural oscillator at the preset vctrl: frequency, local gain | 6.400000 and 6.400018 GHz, 366.8 and 366.6 MHz/V | 6.400000 and 6.399996 GHz, 358.9 and 359.0 MHz/V | 6.400000 and 6.399988 GHz, 348.1 and 346.7 MHz/V | within 0.5 MHz and 1% |
| error enters and stays within 10 ps of that mean, after the first edge | 272 ns | 287 ns | 242 ns | |
| band, preset vctrl where the model's curve crosses 6.4 GHz, and the settling run's vctrl in lock | 6, 0.577 V, 0.577 V | 3, 0.531 V, 0.531 V | 9, 0.623 V, 0.623 V | |
| model on its own parameter file against the settling run, 100 ps phase step | 13.1% | 14.2% | 13.5% | at most 20% |
| model on its own parameter file against the settling run, 200 to 201 MHz reference step | 14.4% | 13.3% | 16.0% | at most 20% |
| ten transistor cycles at 201 MHz: output cycles per feedback cycle | 32 | 32 | 32 | exactly 32 |
| ten transistor cycles at 201 MHz: rise of vctrl (of the zero node) | 68.7 mV (7.9 mV) | 62.7 mV (5.4 mV) | 77.6 mV (10.9 mV) | above zero |
| supply power of every analog block in lock, ten transistor cycles | 15.2 mW | 11.2 mW | 19.7 mW | at most 40 mW at tt |
| whole-transistor settling run of 600 ns, projected at the ten cycles' pace | 18.8 minutes | 16.3 minutes | 18.9 minutes | |
| settling and reference-step run, ten transistor cycles, whole bench (wall, CPU) | 3.3, 1.9, 6.4, 6.5 minutes | 3.5, 1.7, 6.2, 6.3 minutes | 3.3, 1.9, 6.3, 6.6 minutes | |

The loop bench (`benches/loop_bench.sh`) takes the specification's two-run substitute for the closed loop, because a whole-transistor run that settles to 2 ps from a 100 ps phase error needs about 600 ns and projects to 16 to 19 CPU minutes a corner on this machine (over an hour on the machine of earlier runs), too much beside the rest of CI (note on the lock rows missed at the end of a 400 ns transistor run). It first measures the blocks at the corner into the model's parameter file (`measure_blocks PARAMS loop 6.4e9` of `benches/lib/blocks.sh`): the band search of the logic on the oscillator test circuit, the chosen band's rows at 0.1 V steps, the pump, filter, detector and divider. The preset voltage is where the model's curve of that band crosses 6.4 GHz. The settling run has the behavioural oscillator and divider of `benches/behavioural/` and every other block on transistors. The behavioural oscillator's f(vctrl) is the model's own curve of the band, every 10 mV, and its amplitude, varactor load, divider delay, release latency and edge come from the same block runs, so the model and the settling run describe one oscillator. A short run of the behavioural oscillator alone prints its frequency at the preset voltage and its local gain there (a central difference over 10 mV) beside the model's, and the bench stops if they differ by more than 0.5 MHz or 1% of local gain. The settling run starts with the feedback 100 ps behind the reference at the detector, settles for 1.2 µs, and then sees the reference step from 200 to 201 MHz. settled_ps and the mean error are taken over the 20 cycles before the step. Ten reference cycles at 201 MHz then run with every block on transistors, started in lock at the settling run's vctrl and phase error, and must show 32 output cycles per feedback cycle and a rising vctrl. The model repeats both steps from the same start on its own parameter file, unmodified, and the agreement is the rms difference of the two vctrl waveforms over the window after each step (the first 600 ns for the phase step, 480 ns for the reference step), over the rms of the settling run's own excursion from the initial value (phase step) or the final value (reference step). The whole-transistor settling run is the make target `loop-transistor`. `make loop` runs the bench at a corner under signoff, shows each stage with the minutes so far and its projection, and ends with a summary: whether the loop locked, the band, output frequency, lock vctrl, mean phase error, settled ripple and settling time, and the files that hold the waveforms with their columns.

These figures come from the clean-clone `.ci/run` named above (schematic with the extracted bank, and the model fed by such runs). The whole-transistor run of `make loop-transistor` at tt, made before the bank was drawn and with its schematic, (600 ns after the first feedback edge, 60 minutes beside other runs) gave settled_ps = 0.75 ps, a mean error of -4.6 ps, 6.399924 GHz over the last 50 ns and 14.64 mW. Its phase error differed from the settling run's by 6.4 ps rms over the 120 cycles, most of it in the undershoot near 120 ns (-15.3 ps on transistors, -28.7 ps in the settling run), and by less than 1.5 ps from 300 ns on.

### Routed logic

The logic goes through the kit's stock OpenROAD flow (`flow/run.sh`, with `flow/config.mk` and `flow/constraint.sdc`), which repairs it at the kit's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners. The flow bench (`benches/flow_bench.sh`) times the routed design with its extracted parasitics, one corner to a session, with a 5% derate, and takes the power at the typical corner in lock: both clocks at 100 MHz, every other net toggling on 10% of the clock cycles. clk_logic is 100 MHz, div64 is timed at its fastest during the band search (9.2 ns), and the register port has 3 ns outside the logic on each side. The figures come from the flow bench in the two clean-clone `.ci/run`s of commit 1b27d98, which printed the same figures as each other and as a `signoff sim` run of commit 176114e (note on the logic flow).

| figure | value |
|---|---|
| setup slack, worst of slow and fast | 1.83 ns |
| hold slack, worst of slow and fast | 0.067 ns |
| routing violations, max slew, capacitance and fanout violations | 0, 0 |
| power at typical, 100 MHz | 1.21 mW |
| standard cells (fill left out) | 1,226 |
| cell area, utilisation | 17,289 µm², 27% |
| flow CPU, one thread | 6.4 and 8.0 minutes in the two runs of 1b27d98 |

### Blocks

| block | figure | value | run |
|---|---|---|---|
| bias | every ib output but the oscillator's | 50.0 µA (42.2 at ss_hot, 59.0 at ff_cold) | benches/bias.sp |
| bias | oscillator reference (ib_vco), tail noise at 1 MHz | 200 µA, 51.8 pA/√Hz (37.2 at ss_hot, 69.8 at ff_cold) | benches/bias.sp |
| bias | Icp·R1 (4.12 × ib_cp × R1) | 1.813 V (1.717 at ss_hot, 1.910 at ff_cold) | benches/bias.sp |
| bias | oscillator tail current | 2.00 mA (1.66 at ss_hot, 2.42 at ff_cold) | benches/bias.sp |
| bias | power | 0.70 mW | benches/bias.sp, tt |
| pump | up / down current at vctrl 0.3 V, vmid, 0.9 V, fed from the bias block | 195.2 / 194.3, 212.8 / 212.7, 216.3 / 216.2 µA | benches/cp.sp, tt |
| pump | up / down match at 0.3 V, vmid, 0.9 V | 0.44, 0.06, 0.03% (0.33, 0.07, 0.04% at ss_hot; 0.72, 0.09, 0.01% at ff_cold) | benches/cp.sp |
| pump | current at trim codes 0, 3, 7 | 126, 213, 334 µA | benches/cp.sp, tt |
| detector and pump | offset for zero net charge at vctrl 0.3 V, vmid, 0.9 V (no mismatch) | +1.4, +2.5, -1.2 ps | pfd_cp bench, tt |
| filter | zero and pole | 0.751 and 12.7 MHz | benches/lpf.sp, tt |
| filter | preset settling to vmid from the bias block, from 0.3 V | 485 to 819 ns over the corners at -40 and 125 °C, 1.14 and 1.26 V | lpf bench in the sign-off run |
| filter | off-switch leakage at 125 °C | 0.8 to 2.4 nA | lpf bench in the sign-off run |
| first CML /2 | power, output swing, division range | 3.01 mW, 341 mV, 4.9 to 10 GHz | benches/cmldiv_a.sp, tt |
| second CML /2 | power, output swing | 1.83 mW, 433 mV | benches/cmldiv_b.sp, tt |
| CML to CMOS | duty cycle, power | 48.6%, 0.62 mW | benches/c2s.sp, tt |
| TSPC /2 | clock to q (rise, fall), release latency | 105, 182, 669 ps | benches/tspc2.sp, tt |
| reference buffer | delay, output edges | 98 ps, 34 and 32 ps | benches/refbuf.sp, tt |
| output buffer | swing at the converter's clock input, power | 496 mV differential peak, 5.85 mW | benches/outbuf.sp, tt |

Figures at tt come from `make blocks` (every block bench at tt), and the ss_hot and ff_cold figures from the same decks run with `benches/run.sh DECK CORNER`; the pump's and the detector's are of commit 8efecc6, the rest of earlier runs of unchanged blocks. Every block bench, the oscillator's and the bias block's included, was also run at the crossings of the ranges (slow and cold, fast and hot at low supply, passives against transistors). The filter's preset and the oscillator's band coverage needed a mend there, and the oscillator's tail current leaves its ±10% at four of the nine cases (pending list, tail_current_crossings). The runs are recorded in the crossings note in `doc/notes/`. The command benches other than the oscillator's (model, phase_noise, pfd_cp and loop) have not been run at the crossings.

The rows of the specification that are not met or not built yet are listed, each with its reason, in [signoff/pending](signoff/pending), which CI prints.

## Using it

The project needs these tools on the machine: `signoff`, the sign-off command, whose last line is the verdict (only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything failing is on the pending list); ngspice 45 with OSDI; the IHP SG13G2 kit under `PDK_ROOT`; OpenROAD, Yosys with read_slang and OpenROAD-flow-scripts (at `FLOW_HOME`, default /opt/orfs/flow); Icarus Verilog and Verilator; cmake and g++. `.ci/setup` installs cmake, g++, make, Icarus Verilog and Verilator from Debian's packages where they are missing, and KLayout's Python module (for the bank's layout script, run with `PYTHON_EXE`, default python3) from PyPI where it is missing, and each command below runs it first.

| command | what it does |
|---|---|
| `make help` | lists the make targets with their run times |
| `make pfd-seeds` | the pfd_cp bench over SEEDS mismatch seeds at CORNER (default 30 at tt) on three cores, with the mean, sigma and worst static error, about 3 to 5 minutes on the machine of the CI runs named above |
| `make pfd-paths` | each stage delay of the detector's up and down paths over SEEDS mismatch seeds at CORNER, about a minute |
| `make check` | the tests: builds everything (the Verilated logic too), runs the unit tests, runs `signoff run` on every configuration in `signoff/`, and prints the open items (this is what `.ci/run` calls, which then prints the run's CPU); 10.8 minutes on 8 cores and 31.5 minutes on 2 (`taskset -c 0,1`), 60.6 and 62.4 core-minutes, in the clean-clone runs of 8efecc6 and 3c7e384 on this machine; earlier designs took 146 to 203.5 core-minutes on a machine about 2.4 times slower, where this one has not been run (pending list, ci_time) |
| `make loop` | the loop bench at a corner (`CORNER`, default tt): band search, settling run, ten transistor cycles and the model comparison, with a line for each stage as it starts and a summary at the end. The files that the summary names are kept in `build/loop/CORNER/`, which a run at another corner leaves in place. An unknown variable or corner stops it before the build. About 7 minutes a corner once built (the loop bench took 6.2 to 6.4 minutes wall at each corner in the CI run of 8efecc6) |
| `make loop-transistor` | the whole transistor loop settling from a 100 ps phase error for 600 ns (`CORNER`, `SETTLE_TIME`), about an hour a corner |
| `make standby-exit` | the whole transistor loop out of standby (`CORNER`, `STANDBY_TIME` in seconds, 100e-6 unless given) at the corner's highest lock vctrl, from the model bench's block runs: it starts in standby with vctrl where the model holds it after the measured leakage and the tail filter where the oscillator test circuit leaves it after that standby, follows the sequencer's exit (vco_en, tail_bypass after 30 logic cycles, the release one cycle later) and runs 2 µs past vco_en. It prints the restart's frequency offset at the release against the oscillator table at the held vctrl, the phase error at the first detector comparison and at 2 µs, and the time from vco_en until the error stays within 10 ps, with the model's relock of the same point at both ends of the release error beside them. About 95 minutes (93 and 95 minutes wall at ff_cold and tt in the runs of the note on the standby exits on transistors) |
| `make blocks` | every block's testbench at tt (`CORNER=ss_hot`, `ff_cold` or a crossing name of `benches/lib/header.sh` for the others) |
| `make layout` | draws the capacitor bank into `build/gds/bank.gds` with `layout/bank.py` |
| `make extract` | extracts the bank with `signoff extract` and writes the reduced netlist that the loop configuration simulates |
| `make bank-plot` | redraws doc/bank_layout.png from the GDS |
| `signoff run signoff/bank.toml` | the bank's own sign-off: DRC, LVS, extraction, the bank bench at every corner and the two bank faults, in about a minute |
| `make flow` | the logic through the OpenROAD flow and the flow bench's figures, in `build/flow`, 6 to 8 minutes |
| `make tank-sweep` | the tank capacitance sweep, rewriting the table behind doc/tank_sweep.md |
| `make loop-behavioural` | the settling run of the loop bench on its own at tt, with the behavioural oscillator on the model's curve, for comparing with `make loop-transistor` (`TRANSISTOR_SERIES`) |
| `benches/run.sh DECK [CORNER]` | one block's testbench by hand |
| `benches/command.sh SCRIPT [CORNER]` | a command bench by hand, with the variables that signoff sets and the bank as `make extract` leaves it; an unknown corner stops with the list of known ones |
| `signoff sim signoff/gamlock.toml BENCH --corner tt` | one bench of the sign-off configuration (vco, phase_noise, pfd_cp, model, loop, lpf, logic, flow) |

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one block a file, and `pll.sp`, the level above that wires them and buffers the logic's outputs |
| `rtl/` | the logic, one module a file, top `gamlock_logic` |
| `flow/` | the logic's OpenROAD flow: the script that runs the stock flow, its configuration and constraints, and the report of each corner |
| `layout/` | `bank.py`, the klayout.db script that draws the capacitor bank with the kit's PCells |
| `benches/` | a plain ngspice testbench for each block, the command benches of the sign-off configuration beside them (vco, phase_noise, pfd_cp, model, loop, logic, flow), the bank bench, the tank sweep and the hand runners; `benches/lib/` holds the bench-side models (coil, converter clock load, sources), the deck writers and the block measurements of the model |
| `src/` | the loop model (`src/model/`, tool `pllmodel`), the logic's self-checking bench `logiccheck`, the phase-noise and jitter estimators `pllnoise` and `plljitter`, the measurement tool `pllmeasure`, which computes every figure that a bench script takes from a simulation or report (crossings, interpolations, noise integrals, fits, the spur, the bank's DNL, step and Q, the flow's slack and power), and `netreduce`, which reduces the bank's extracted netlist |
| `tests/` | unit tests (ctest), the logic's Icarus reset test and unit bench (`tests/logic/`), test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | the configurations `gamlock.toml` and `bank.toml`, the locked limits they include, and the pending list |
| `doc/` | the design review table, the tank sweep, the bank's layout picture with its script (`doc/plots/`), and a note for each design failure met (`doc/notes/`) |
| `.ci/` | the CI entry and the setup script |
