# gamlock

gamlock is a 6.4 GHz integer-N LC PLL on IHP SG13G2 that clocks the sampler of a high-speed ADC. It multiplies a 195 to 205 MHz reference by 32, so the output spans 6.24 to 6.56 GHz, with a nominal loop bandwidth of 4 MHz. Every block is built from 1.2 V sg13_lv devices, the kit's cap_cmim and rppd, and kit standard cells, as hand-written SPICE subcircuits (one block a file in `analog/`).

```
 ref_in -> refbuf -+---------------------------> pfd --up/dn--> cp --> lpf --vctrl--+
                   |                               ^  pfd_rst     ^ trim  ^ preset    |
                   +-> tspc2 -> clk_logic          | fdiv 200 MHz |       |           v
                                                   |              pump_en              vco + bank <- band[3:0]
                     div64 <- tspc2 <- tspc2 <- tspc2 <- tspc2 <- c2s <- cmldiv_b <- cmldiv_a <-+  (coil outside)
                                        (div_release)                                          +-> outbuf -> clk_out_p/n
 bias (V/R referenced) and varbias feed every block
```

The oscillator is a class-B cross-coupled NMOS pair with a tail mirror, MOS varactors of sg13_lv_nmos (rfmode=1) in three staggered groups, and a 4-bit binary cap_cmim bank. The coil is a pi model with Q = 10 at 6.4 GHz (`benches/lib/coil.sp`), kept outside every block. The tank's fixed capacitance comes from a sweep at 6.4 GHz that trades FoM against FoM_T (`make tank-sweep`, recorded in [doc/tank_sweep.md](doc/tank_sweep.md)). The divider is two CML /2 stages, a CML-to-CMOS converter and three TSPC /2 stages. The phase detector is a tristate PFD of kit flip-flops with a reset delay, the pump steers its currents between vctrl and a dump node held by a replica amplifier, and the filter is R1 = 8.8 kΩ, C1 = 24 pF and C2 = 1.2 pF of rppd and cap_cmim. The bias holds half of vdd across an rppd resistor of R1's width, so Icp·R1 is a resistor ratio times vdd.

## Results

Every figure below is from the schematic. The corners are tt (1.2 V, 27 °C), ss_hot (slow devices, slow passives, 1.14 V, 125 °C) and ff_cold (fast devices, fast passives, 1.26 V, -40 °C). The oscillator and loop figures come from one `signoff run signoff/gamlock.toml` (the run that `make check` makes). The logic, the loop model and the estimators are not built yet, so no figure here comes from the model or from extracted layout.

### Closed loop

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| settled phase error (largest distance from the mean over the last 20 reference cycles) | 0.017 ps | 0.275 ps | 0.041 ps | at most 2 ps |
| phase error at the first detector edge | 99.96 ps | 99.96 ps | 99.97 ps | |
| mean phase error in lock (feedback early) | -14.2 ps | -16.4 ps | -10.4 ps | |
| error enters and stays within 10 ps, after the first edge | 171 ns | 186 ns | 141 ns | |
| output frequency in lock | 6.399998 GHz | 6.399969 GHz | 6.399995 GHz | |
| supply power of every analog block in lock | 14.3 mW | 10.5 mW | 18.5 mW | at most 40 mW at tt |
| preset band and vctrl | 8, 0.607 V | 6, 0.659 V | 10, 0.591 V | |
| Kvco at the lock point | 326 MHz/V | 323 MHz/V | 342 MHz/V | |
| transistor run, 716 ns at 3.1 ps steps | 26 minutes | 24 minutes | 27 minutes | |

The loop bench starts the whole transistor deck from the band and preset voltage that the band search would choose, with the feedback 100 ps behind the reference at the detector, and runs 700 ns after the first feedback edge. With the behavioural oscillator and divider of `benches/behavioural/` in place of the transistor ones (`make loop-behavioural`), the same start settled to 0.18 ps and tracked the transistor run within 3.9 ps, most of it a difference in the static error. That comparison was made at tt on the netlist before the first divider and the output buffer took the tank through cap_cmim, and has not been repeated since.

### Oscillator

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| lowest frequency of the slowest band (vctrl 0.3 V) | 5.982 GHz | 5.798 GHz | 6.144 GHz | at most 6.24 GHz |
| highest frequency of the fastest band (vctrl vdd - 0.3 V) | 6.875 GHz | 6.730 GHz | 6.981 GHz | at least 6.56 GHz |
| smallest overlap of adjacent bands, share of the band step | 308% | 240% | 386% | at least 30% |
| local gain dF/dV over every band's lock range, lowest (band) | 272 MHz/V (12) | 298 MHz/V (8) | 240 MHz/V (12) | |
| local gain dF/dV over every band's lock range, highest (band) | 396 MHz/V (4) | 412 MHz/V (2) | 366 MHz/V (8) | |
| largest deviation of the local gain from its band's mean | 17.1% | 14.2% | 20.1% | |
| pushing dF/dI of the tail at the 6.4 GHz lock point | -28.5 MHz/mA | +14.1 MHz/mA | -58.9 MHz/mA | |
| differential amplitude, every band at both ends | 0.66 to 0.85 V | 0.46 to 0.68 V | 0.85 to 1.01 V | |
| differential amplitude at the lock points | 0.71 to 0.78 V | 0.56 to 0.64 V | 0.86 to 0.92 V | |
| oscillator power, largest band | 2.73 mW | 2.15 mW | 3.46 mW | |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| of tank, bank, varactor, divider and buffer devices | 1.23 V | 1.17 V | 1.29 V | at most 1.32 V at ff_cold |

These figures come from the vco bench (`benches/vco_bench.sh`), run by hand with `benches/command.sh` at each corner. It runs every band at both ends of the control range, with the real bias, first divider, output buffer and converter load, and then steps vctrl by at most 0.1 V inside every band's lock range (the part of its range in 6.24 to 6.56 GHz), with vctrl behind 8.8 kΩ and 1.5 pF. The local gain is the slope of each step, and the pushing comes from a 5% step of the tail reference at the step that holds 6.4 GHz. The lock-point window for the local gain is 0.70 to 1.43 of Icp·R1·335 MHz/V over the corner's Icp·R1, which is 234 to 479 MHz/V at tt, 248 to 506 MHz/V at ss_hot and 222 to 454 MHz/V at ff_cold.

The tank sweep (`make tank-sweep`, tt) chose C = 0.40 pF and L = 1.546 nH, with a tail current of 2.0 mA, for a tank Q of 8.5 and a Leeson estimate of -111.1 dBc/Hz at 1 MHz (F = 3 assumed). That figure is Leeson's equation, not the ISF estimate that the phase-noise row asks for.

### Blocks

| block | figure | value | run |
|---|---|---|---|
| bias | every ib output but the oscillator's | 50.0 µA (42.2 at ss_hot, 59.0 at ff_cold) | benches/bias.sp |
| bias | oscillator reference (ib_vco), tail noise at 1 MHz | 200 µA, 51.8 pA/√Hz (37.2 at ss_hot, 69.8 at ff_cold) | benches/bias.sp |
| bias | Icp·R1 (4.12 × ib_cp × R1) | 1.813 V (1.717 at ss_hot, 1.910 at ff_cold) | benches/bias.sp |
| bias | oscillator tail current | 2.00 mA (1.66 at ss_hot, 2.42 at ff_cold) | benches/bias.sp |
| bias | power | 0.70 mW | benches/bias.sp, tt |
| pump | up / down current at vctrl 0.3 V, vmid, 0.9 V | 188.8 / 187.9, 206.3 / 206.2, 209.7 / 209.7 µA | benches/cp.sp, tt |
| pump | current at trim codes 0, 3, 7 | 124, 206, 310 µA | benches/cp.sp, tt |
| detector | both switches on | 429 ps (607 ps at ss_hot) | benches/pfd.sp |
| detector and pump | offset for zero net charge at vctrl 0.3 V, vmid, 0.9 V (no mismatch) | 0.3, 2.9, 2.7 ps | benches/pfd_static.sp, tt |
| filter | zero and pole | 0.751 and 12.7 MHz | benches/lpf.sp, tt |
| filter | preset settling to vmid | 307 ns | benches/lpf.sp, tt |
| first CML /2 | power, output swing, division range | 3.01 mW, 341 mV, 4.9 to 10 GHz | benches/cmldiv_a.sp, tt |
| second CML /2 | power, output swing | 1.83 mW, 433 mV | benches/cmldiv_b.sp, tt |
| CML to CMOS | duty cycle, power | 48.6%, 0.62 mW | benches/c2s.sp, tt |
| TSPC /2 | clock to q (rise, fall), release latency | 95, 166, 658 ps | benches/tspc2.sp, tt |
| reference buffer | delay, output edges | 98 ps, 34 and 32 ps | benches/refbuf.sp, tt |
| output buffer | swing at the converter's clock input, power | 496 mV differential peak, 5.85 mW | benches/outbuf.sp, tt |

Figures at tt come from `make blocks` (every block bench at tt); the ss_hot and ff_cold figures from the same decks run with `benches/run.sh DECK CORNER`.

The rows of the specification that are not met or not built yet are listed, each with its reason, in [signoff/pending](signoff/pending), which CI prints.

## Using it

The project needs these tools on the machine: `signoff`, the sign-off command, whose last line is the verdict (only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything failing is on the pending list); ngspice 45 with OSDI; the IHP SG13G2 kit under `PDK_ROOT`; cmake and g++. `.ci/setup` installs cmake, g++ and make from Debian's packages where they are missing, and each command below runs it first.

| command | what it does |
|---|---|
| `make loop` | the main job: the transistor loop at tt, printing its figures (about 30 minutes) |
| `make check` | the tests: builds everything, runs the unit tests of the measurement code, runs `signoff run` on every configuration in `signoff/`, and prints the open items (this is what `.ci/run` calls) |
| `make tank-sweep` | the tank capacitance sweep, rewriting the table behind doc/tank_sweep.md |
| `make blocks` | every block's testbench at tt (`CORNER=ss_hot` or `ff_cold` for the others) |
| `make loop-behavioural` | the loop with the behavioural oscillator and divider of `benches/behavioural/`, fitted to the transistor oscillator at tt |
| `benches/run.sh DECK [CORNER]` | one block's testbench by hand, at tt, ss_hot or ff_cold |
| `benches/command.sh SCRIPT [CORNER]` | a command bench (`benches/vco_bench.sh`, `benches/loop_bench.sh`) by hand, with the variables that signoff sets |

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one block a file, and `pll.sp`, the level above that wires them |
| `benches/` | a plain ngspice testbench for each block, the command benches of the sign-off configuration beside them, the tank sweep, and the hand runners `run.sh` and `command.sh`; `benches/lib/` holds the bench-side models (coil, converter clock load, sources) and the shared deck writer |
| `.ci/` | the CI entry and the setup script that installs what the build uses |
| `src/`, `tests/` | the measurement tool `pllmeasure` (frequency, edges, phase error and settling, band overlap, Leeson and FoM) and its unit tests; test inputs are in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration `gamlock.toml`, the locked limits it includes, and the pending list |
| `doc/` | the design review table, the tank sweep, and a note for each design failure met (`doc/notes/`) |
