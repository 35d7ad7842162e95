# Cost of the detector runs

The block measurements (`measure_blocks` in `benches/lib/blocks.sh`) time the detector and pump in two transient runs of one deck. The reference reaches the detector through refbuf and the feedback through the last divider stage, and vctrl is held at vmid. Each run measures the third feedback edge: the offset at the detector inputs, the net pump charge over one reference cycle, the time both switches are on, the reference path and four edge slopes. The first run puts the reference at a fixed delay. The second puts the feedback edge 15 ps to the other side of the zero that a 200 µA pump would give, and every figure is interpolated to zero charge between the two points. This gives pfd_offset_s, pfd_reset_s, the reference path inside divider_delay_s and the slopes behind noise_refbuf_s2hz, noise_div_s2hz and noise_pfd_s2hz.

The model bench and the loop bench both measure the blocks, so a CI run makes this pair of runs nine times or more.

## Cost

Each run lasted 16 ns at a largest step of 5 ps. The step sits at that limit almost everywhere (3,328 time points at tt against 3,200 for 16 ns), so the cost follows the simulated time. A run took 22 to 31 s of CPU, depending on the load of the machine.

## One run instead of two

We tried to take both points from one run, with the reference delay changed between cycles. ngspice can pause a transient (`stop when time > ...`), change the pulse of the reference source (`alter @vref[pulse]`) and resume. A pause with no change leaves every figure as it was, so the method itself is sound. The figures still moved, because the pump's charge in a cycle depends on the offsets of the cycles before it.

| variant, one run | length | pfd_offset_s against the two runs (tt, ss_hot, ff_cold) |
|---|---|---|
| second point in cycle 4, after three cycles at the first delay | 21 ns | +0.0005, +0.26, +0.38 ps |
| second point in cycle 5, after one cycle at the second delay | 26 ns | +0.001, -0.10, +0.15 ps |
| first point in cycle 2, second point in cycle 3 | 16 ns | +0.12 ps at tt |

At tt the first point lies 0.09 ps from the zero, so the second point hardly counts. At ss_hot and ff_cold the first point lies 36 and 23 ps from the zero, and an error in the second point's charge reaches pfd_offset_s with a weight of 0.79 and 0.52. In the 21 ns variant that charge differed from the separate run's by the equivalent of 0.32 and 0.74 ps. Even at tt the charge of cycle 2 differs from that of cycle 3 by 0.025 fC (0.12 ps), so the cycle count is part of the figure. The two runs stay apart, and a comment at `detector_runs` says why.

A largest step of 10 ps cut a run to about 20 s, but it moved pfd_offset_s by +0.11, -0.17 and -1.01 ps and the slopes by up to 2.3%, so the step stays at 5 ps. KLU is already ngspice's solver here, and naming it changed nothing.

## Fix

- The divider clock's first edge is at time zero instead of 0.5 ns. Its reset is released at 0.5 ns, the first run's reference delay is 2.6 ns instead of 3.1 ns, the measured edge is the first after 11.5 ns, and the run ends at 15.5 ns. Until the first clock edge the deck sits at its operating point, so the 0.5 ns before it cost steps and set nothing.
- A run saves only the six vectors that its measurements read.

Every printed figure of both runs is unchanged to the last digit at tt, ss_hot and ff_cold.

Two smaller savings were weighed and left out. Ending a run once its charge window closes would save 0.17 to 0.28 ns of 15.5 ns, and running both points in one ngspice process would save the 1.8 s that reading the deck takes. Each is worth 1 to 3%, and each would need a pause or the placement of the second point inside the deck's control script.

## Result

CPU and Newton iterations of each detector run, before and after. The decks are those that the model bench wrote at commit 401db66 and the same decks as the change writes them (schematic netlists), run two at a time on the same loaded machine.

| corner | run | CPU before / after | iterations before / after | time points before / after |
|---|---|---|---|---|
| tt | 1 | 31.5 / 28.1 s | 8,472 / 8,266 | 3,328 / 3,225 |
| tt | 2 | 31.3 / 29.3 s | 8,473 / 8,267 | 3,328 / 3,225 |
| ss_hot | 1 | 31.4 / 30.0 s | 8,693 / 8,486 | 3,328 / 3,225 |
| ss_hot | 2 | 31.8 / 29.7 s | 8,703 / 8,496 | 3,334 / 3,231 |
| ff_cold | 1 | 31.6 / 29.8 s | 8,416 / 8,209 | 3,328 / 3,225 |
| ff_cold | 2 | 27.8 / 26.4 s | 8,385 / 8,178 | 3,328 / 3,225 |

The pair costs about 6% less CPU, of which 2.4% comes from fewer iterations and the rest from the saved vectors. That is about 4 CPU seconds at each of the nine or more block measurements of a CI run.

The model bench (`signoff sim signoff/gamlock.toml model --corner C`, the model fed by schematic block runs) at commit 401db66 and with the change wrote the same parameter file and printed the same figures at every corner:

| corner | pfd_offset_s | pfd_reset_s | divider_delay_s | bw_min_mhz | bw_max_mhz | pm_min_deg | jitter_ps | cold_lock_us |
|---|---|---|---|---|---|---|---|---|
| tt | -2.190 ps | 371.64 ps | 486.04 ps | 3.2454 | 5.2115 | 61.86 | 0.5337 | 11.057 |
| ss_hot | 0.568 ps | 525.23 ps | 635.96 ps | 3.0218 | 5.0289 | 63.50 | 0.7233 | 11.524 |
| ff_cold | -2.796 ps | 266.98 ps | 387.97 ps | 3.0304 | 5.2466 | 58.38 | 0.4175 | 11.190 |

Inside those bench runs the detector runs read 22 to 30 s of CPU before and 28 to 30 s after. Three benches shared three cores with the rest of the machine's work there, so only the runs started together above compare like with like. The loop bench writes the same detector decks at the same corners and was not rerun.

## The pfd_cp bench

The bench's calibration deck (13.8 ns) centres the staircases and gives the pump currents, and three staircase decks of 24.7 ns follow. We ran the bench as it is and with the first lever below at tt, ss_hot and ff_cold and for the ten mismatch samples at tt (the headers that `signoff sim signoff/gamlock.toml pfd_cp` writes, seeds 1 to 10, schematic), and weighed the other two from those runs. The runs were made outside signoff, because its 12-minute time-out cut them short while the machine was loaded. None of the levers is kept, and the bench is unchanged.

- Sources started at time zero, as in the detector deck (1 ns less in every deck). The calibration took 4.2% fewer iterations and a staircase 2.4%. The staircases run with trtol 1, so the time points follow every small change, and the figures moved. At ff_cold the staircase at 0.96 V gave a static error of -2.37 ps against -2.19 ps and a pump current of 204.7 µA against 209.4 µA, while static_error_ps stayed at 4.55 ps and spur_dbc moved by 0.04 dB. Elsewhere the static errors moved by at most 0.01 ps, the spurs by 0.03 dB and the currents and ripples by 0.3%.
- A calibration that stops after its last measurement. The down pulse's reference edge, which ends the last measurement, crosses at 13.67 ns in sample 1, so the run can save 0.13 ns of 13.8 ns, under 1% of the deck. The gain is smaller than the run-to-run spread of the CPU seconds, so the deck keeps its fixed length.
- Second attempts. In the 13 runs one staircase of 39 ran twice (sample 7 at 0.3 V, where the first attempt's zero lay at 23.3 ps, 28 ps from the -5 ps centre). A different centring would save that one staircase (about 30 s) in a CI run but would move that sample's figures, because a staircase's zero depends on its own points.

The calibration's currents (up_ua_mid, dn_ua_mid, pump_mismatch_pct_mid) stay, because the note "Static phase error under mismatch at tt" lists the pump mismatch at vmid for each sample.
