# vco bench on the oscillator test circuit

The vco bench (benches/vco_bench.sh) runs every band at vctrl 0.3 V and vdd - 0.3 V, then a pushing pair at the point where a band's straight line puts 6.4 GHz nearest 0.6 V. It used to write an oscillator deck of its own, with vctrl behind 8.8 kΩ and 1.5 pF. Its decks now instance the oscillator test circuit (benches/lib/oscillator_circuit.sp) through oscillator_lines and use the shared run, so it measures the same oscillator as every other bench.

## Changes

- The coil's centre tap, the oscillator supply and the bias reference reach the bench through the ports ct, vdd_osc, ib_out and ib_in, where the ammeters and the pushing source sit. The stress probes name nodes inside the instance (xosc.xvco.tail and so on).
- vctrl sits behind R1 = 8.8 kΩ with C2 = 1.2 pF and 20 fF of wire.
- Runs stop at 4 ns instead of 5.5 ns. Frequency is taken from 3 to 4 ns (before: 2.5 to 5.5 ns) and amplitude from 3.5 to 4 ns (before: 4 to 5.5 ns), and a run fails unless its amplitude has settled within 1 %.
- Stress is still taken from 2.5 ns on. The first step after .ic puts more on the varactors than any oscillating state, so the stress window must start after the start-up transient.
- Supply and tail currents are averaged between the first and the last rising zero crossing of the tank voltage in the window. The centre-tap current ripples at twice the oscillation frequency, and a part cycle at the ends of a 1 ns window moves the average by up to 2 %. At the tt pushing point the tail current read 2.0814 mA over 3 to 4 ns with the loose ends, and 2.0605 mA over whole cycles. A run of the same deck to 5.5 ns gave 2.0607 mA over whole cycles from 2.5 ns.

## Figures

Before is `signoff sim signoff/gamlock.toml vco` of the unchanged bench, rerun for this note at each corner. Its figures equal those of the clean-clone CI run in the README. After is the same command with the new bench.

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| f_low_ghz | 5.98832 | 5.98826 | 5.80874 | 5.80869 | 6.14551 | 6.14560 |
| f_high_ghz | 6.78283 | 6.78302 | 6.63865 | 6.63876 | 6.88910 | 6.88948 |
| overlap_pct | 352.99 | 353.03 | 277.76 | 277.55 | 438.53 | 438.41 |
| amp_min_v | 0.6510 | 0.6504 | 0.4589 | 0.4593 | 0.8361 | 0.8359 |
| amp_max_v | 0.8423 | 0.8423 | 0.6759 | 0.6760 | 1.0016 | 1.0017 |
| power_mw | 2.730 | 2.718 | 2.136 | 2.132 | 3.450 | 3.440 |
| pushing_mhz_ma | -28.96 | -29.71 | 12.91 | 13.16 | -58.03 | -59.00 |
| pushing band, vctrl | 6, 0.5494 V | 6, 0.5492 V | 3, 0.5900 V | 3, 0.5899 V | 10, 0.6266 V | 10, 0.6259 V |
| tail_ma | 2.0551 | 2.0605 | 1.6911 | 1.6958 | 2.4867 | 2.4929 |
| stress_vgs_v | 1.2251 | 1.2251 | 1.1619 | 1.1619 | 1.2829 | 1.2829 |
| stress_vgd_v | 1.2252 | 1.2253 | 1.1621 | 1.1621 | 1.2841 | 1.2840 |
| stress_vds_v | 0.9934 | 0.9933 | 0.9546 | 0.9546 | 1.0536 | 1.0537 |
| stress_pair_v | 0.9228 | 0.9228 | 0.8515 | 0.8514 | 1.0536 | 1.0537 |
| stress_tail_v | 0.6712 | 0.6711 | 0.6000 | 0.6000 | 0.7341 | 0.7341 |
| stress_bank_v | 1.2252 | 1.2253 | 1.1621 | 1.1621 | 1.2841 | 1.2840 |
| stress_varactor_v | 1.1766 | 1.1760 | 1.0756 | 1.0752 | 1.2782 | 1.2776 |
| stress_divider_v | 1.0803 | 1.0804 | 1.0364 | 1.0364 | 1.1109 | 1.1111 |
| stress_buffer_v | 1.1064 | 1.1065 | 1.0621 | 1.0621 | 1.1475 | 1.1477 |

The three rows stay within 0.08 % at every corner. Every band end moves by at most 0.41 MHz (ff_cold, band 1 at 0.96 V) and by at most 0.20 MHz at tt. The earlier frequency window and the smaller C2 both act on these frequencies, and we have not separated the two. The amplitudes move by at most 0.12 % in any run, and no stress figure moves by more than 0.6 mV.

Power falls by 0.3 to 0.4 % and tail_ma rises by 0.25 to 0.28 %. Both now come from whole cycles, whereas the old 3 ns window with its part cycles put each run's tail current up to 0.5 % off.

Pushing grows in magnitude by 2.6 % at tt, 1.9 % at ss_hot and 1.7 % at ff_cold, because the shared window is short. We reran the tt pushing pair to 5.5 ns by hand and averaged over whole cycles in three windows.

| window | frequency step | tail current step | pushing |
|---|---|---|---|
| 3 to 4 ns (the bench) | -2.860 MHz | 0.0963 mA | -29.71 MHz/mA |
| 2.5 to 5.5 ns | -2.819 MHz | 0.0973 mA | -28.97 MHz/mA |
| 4 to 5.5 ns | -2.825 MHz | 0.0974 mA | -29.00 MHz/mA |

Within the first nanosecond after 3 ns the tail step has not fully formed and the frequency step reads 1.5 % larger, so the 1 ns window reads pushing about 2.5 % high in magnitude. Pushing has no row, and the step is still taken at the lock point near 6.4 GHz.

## CPU

Each bench has 34 runs, two at a time. The figures are the user CPU of `signoff sim` under /usr/bin/time, with the machine shared by other benches (load average 14 to 23).

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| before | 362 s | 350 s | 341 s |
| after | 279 s | 282 s | 296 s |
| after, bench_minutes cpu_minutes | 4.70 | 4.75 | 4.99 |

The baseline run of the unchanged bench at tt took 314 s, which is 9.2 s a run, and the new bench at tt took 8.2 s a run. The load makes the seconds uneven, so the solver's count is the steadier measure. One run (band 5, vctrl 0.3 V, tt) took 5977 transient iterations over 1805 time points to 5.5 ns, and 4386 iterations over 1318 time points to 4 ns, which is 27 % fewer.

## Tank sweep

The tank sweep (benches/tank_sweep.sh) now instances the same test circuit. Its own cells file holds the oscillator cell without the fixed capacitor, the coil inductance is the circuit's coil_l parameter, and the padding capacitor sits across the tank at the top level. The tail reference comes from a source on ib_in, and the bias block's output goes into a stand-in load. The cells' own capacitance is the admittance at 6.4 GHz less that of a second, separately driven coil of the same inductance. The decks run through the shared simulate with the shared run.

Only the 0.40 pF point was run (`benches/tank_sweep.sh 0.40`, tt, schematic bank). We compare it with the former script, run on the present cells.

| figure | former script | test circuit |
|---|---|---|
| cells' capacitance | 235.30 fF | 235.06 fF |
| tank Q | 8.84 | 8.48 |
| Rp | 561 Ω | 531 Ω |
| tail | 1.890 mA | 1.889 mA |
| f at band 8, 0.6 V | 6.3891 GHz | 6.3914 GHz |
| P_DC | 2.570 mW | 2.565 mW |
| f band 15, 0.3 V / band 0, 0.9 V | 6.015 / 6.886 GHz | 6.016 / 6.889 GHz |
| Leeson PN at 1 MHz | -111.29 dBc/Hz | -111.16 dBc/Hz |
| FoM_T | 185.9 | 185.8 |

Q and Rp are lower because the first divider and the output buffer stay enabled in the .ac run. In the test circuit their enables are tied to vdd, while the former script switched them off with the oscillator. Band 0 at 0.9 V reaches only 6.886 to 6.889 GHz in both versions, below the sweep's 6.90 GHz coverage bound, so the one-point run ends with "chosen = none". The figures of doc/tank_sweep.md were not rerun.
