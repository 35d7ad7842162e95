# The logic through the OpenROAD flow

The logic (`rtl/`, top `gamlock_logic`) goes through the kit's stock OpenROAD flow by `flow/run.sh`, with `flow/config.mk` and `flow/constraint.sdc` and no change to the flow's own scripts. Yosys reads the SystemVerilog with read_slang. The flow repairs at the kit's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners, with a hold margin of 50 ps. After the flow, `flow/report.tcl` times the routed design with its extracted parasitics, one corner to a session with only that corner's Liberty read, and the flow bench reads the reports through `pllmeasure flow`.

## Constraints

- clk_logic is 100 MHz. div64 is constrained at 9.2 ns, the oscillator's top (6.9 GHz) over 64, because the band search counts it at every band. The two clocks are asynchronous, since div64 only clocks the Gray counter that clk_logic samples through two flip-flops.
- Every cell and net delay carries a 5% derate, early and late.
- The register port is timed by clk_logic with 3 ns (30% of the period) outside the logic on each side. reg_rdata is combinational from reg_addr, so that path has 4 ns.
- The analog controls must settle within the clk_logic cycle. They drive the kit buffers of `analog/pll.sp`, and each output is loaded with 10 fF.
- rst_n is a false path, because it is released through the reset synchroniser.

The power is taken at the typical corner in lock, with both clocks at 100 MHz and every other net toggling on 10% of the clock cycles.

## Routing time

The detailed router spent most of the flow's CPU on Metal2 spacing and shorts around the cells' pins. Every run that finished ended with no violations, after four to six iterations.

| floorplan and routing set-up | flow CPU |
|---|---|
| 40% utilisation, tracks on the cells' pitches (0.48 µm in x, 0.42 µm in y), layer adjustment 0.3 | 649 s |
| 30% utilisation, same tracks | 657 s |
| 25% utilisation and a placement density of 0.40, same tracks | 483 s |
| 25% utilisation, via generation off in the router | no change in pin access or iterations (stopped) |
| 30% utilisation, the platform's own tracks and layer adjustment | nine times the pin access patterns (700 against 75), stopped |
| 40% utilisation, layer adjustment 0.5 | 639 s |
| 40% utilisation, placement density 0.75 | 682 s |

Each run used one thread (NUM_CORES = 1) on a machine that was running other simulations. A run with every core (40% utilisation) took 718 s of CPU in 342 s wall, so the flow runs with one thread beside the benches. The project keeps 25% utilisation.

## Results

The flow bench gave these figures in both clean-clone `.ci/run`s of commit 1b27d98, with 6.4 and 8.0 CPU minutes, and the same figures in a `signoff sim` run of commit 176114e, with 7.9.

| figure | value |
|---|---|
| setup slack, worst of slow and fast | 1.83 ns (slow corner) |
| hold slack, worst of slow and fast | 0.067 ns (fast corner) |
| detailed routing violations | 0 |
| max slew, capacitance and fanout violations | 0 |
| power at typical, 100 MHz | 1.21 mW |
| standard cells, fill left out | 1,226 |
| cell area | 17,289 µm² |
| utilisation | 27% |

## Tool trap

`sta::max_fanout_violation_count` crashed this OpenROAD (signal 11 in CheckFanouts::check) when it was called in a fresh session. `report_check_types -max_fanout` sets the check up, so the report runs it first, into a file of its own.
