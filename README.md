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

Every figure below is from the schematic at the typical corner (tt, 1.2 V, 27 °C) unless the row names another corner. The logic, the loop model and the estimators are not built yet, so no figure here comes from the model or from extracted layout.

RESULTS_TABLE

The rows of the specification that are not met or not built yet are listed, each with its reason, in [signoff/pending](signoff/pending), which CI prints.

## Using it

The project needs these tools on the machine: `signoff`, the sign-off command, whose last line is the verdict (only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything failing is on the pending list); ngspice 45 with OSDI; the IHP SG13G2 kit under `PDK_ROOT`; cmake and g++. `scripts/setup.sh` installs cmake, g++ and make from Debian's packages where they are missing, and each command below runs it first.

| command | what it does |
|---|---|
| `make loop` | the main job: the transistor loop at tt, printing its figures (about 40 minutes) |
| `make check` | the tests: builds everything, runs the unit tests of the measurement code, runs `signoff run` on every configuration in `signoff/`, and prints the open items (this is what `.ci/run` calls) |
| `make tank-sweep` | the tank capacitance sweep, rewriting the table behind doc/tank_sweep.md |
| `sim/run.sh DECK [CORNER]` | one block's testbench by hand, at tt, ss_hot or ff_cold |
| `sim/command.sh SCRIPT [CORNER]` | a command bench (`scripts/vco_bench.sh`, `scripts/loop_bench.sh`) by hand, with the variables that signoff sets |

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one block a file, and `pll.sp`, the level above that wires them |
| `benches/` | a plain ngspice testbench for each block; `benches/lib/` holds the bench-side models (coil, converter clock load, sources) |
| `scripts/` | the command benches of the sign-off configuration, and the tank sweep |
| `src/`, `tests/` | the measurement tool `pllmeasure` (frequency, edges, phase error and settling, band overlap, Leeson and FoM) and its unit tests; test inputs are in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration `gamlock.toml`, the locked limits it includes, and the pending list |
| `doc/` | the design review table, the tank sweep, and a note for each design failure met (`doc/notes/`) |
