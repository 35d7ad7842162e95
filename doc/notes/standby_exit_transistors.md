# Standby exits on transistors

## Runs

Two runs of `make standby-exit` on commit 0e85c20, the schematic with the extracted bank, outside CI, one ngspice thread each:

    make standby-exit CORNER=ff_cold STANDBY_TIME=0.25e-6
    make standby-exit CORNER=tt STANDBY_TIME=100e-6

Each run first measures the blocks at its corner as the model bench does, with the reach rows of the relock bands, and runs `pllmodel relock` on that parameter file, unmodified. The whole transistor loop (pll.sp with the coil, the converter's clock load and the bench-side sources of `benches/lib/standby_sources.sp`) then starts in standby at the corner's highest lock point: the band and reference of `pllmodel relock-points`, vctrl and the filter's zero node at the vctrl that the model holds at the end of the standby (after the measured leakage), and the tail filter's two nodes where the oscillator test circuit leaves them after running and then the same standby. vco_en rises 1 ns after a reference edge, tail_bypass falls 30 logic cycles later and pfd_rst, div_release and pump_en change one cycle after that, as the sequencer drives them out of STANDBY. The run goes on 2 µs past vco_en at 3.1 ps steps. Times on transistors count from vco_en, the model's from the logic edge that leaves STANDBY, about 1 ns apart.

## Figures

| figure | ff_cold, 0.25 µs: transistors | model, release at its earliest | model, at its latest | tt, 100 µs: transistors | model, earliest | model, latest |
|---|---|---|---|---|---|---|
| lock point: band, reference | 11, 198.625 MHz | | | 8, 198.406 MHz | | |
| vctrl held at the exit (deck's start; at the release) | 0.7316; 0.7321 V | 0.7316 V | 0.7316 V | 0.7006; 0.7010 V | 0.7006 V | 0.7006 V |
| phase error at the first detector comparison (positive: feedback late) | +133 ps | -485 ps | +144 ps | -283 ps | -340 ps | +289 ps |
| largest vctrl excursion from its held value after the release | 64 mV | 233 mV | 68 mV | 107 mV | 144 mV | 116 mV |
| restart's frequency offset at the release | -5.72 MHz against the table | +1.26 MHz | +1.26 MHz | -7.91 MHz against the table | +0.25 MHz | +0.25 MHz |
| phase error 2 µs after the exit | -2.1 ps | | | -0.8 ps | | |
| vctrl in lock after the exit (last 20 cycles) | 0.754 V | | | 0.725 V | | |
| exit until the error stays within 10 ps of its mean | 0.447 µs | 0.735 µs | 0.624 µs | 0.770 µs | 0.766 µs | 0.756 µs |
| run: wall, CPU | 93 minutes, 101 | | | 95 minutes, 103 | | |

Both transistor exits relock within the specification's 2 µs, with no search and no preset, since the deck drives none. The first errors on transistors fall inside the release error that the model bench's release deck measured at each corner (-485 to +144 ps at ff_cold, -340 to +289 ps at tt), nearer its late end at ff_cold and its early end at tt.

## Agreement

At tt the transistor loop starts 283 ps early at the detector, between the model's two ends and near its early one (-340 ps), and relocks in 0.770 µs against the model's 0.766 µs at that end and 0.756 µs at the other: within 2%. Its vctrl excursion, 107 mV, lies below the model's 116 and 144 mV, as its smaller first error would give.

At ff_cold the transistor loop starts 133 ps late, near the model's late end (+144 ps), and the excursions agree (64 against 68 mV), but it relocks in 0.447 µs where the model takes 0.624 µs. The model's relock is slower than the transistors' by 0.18 µs here, so it errs on the safe side.

The restart offset is not the same figure in the two columns. The model adds its restart rows, measured against the test circuit's own frequency before the bypass opens, to its curve, which comes from the 3 ns runs of the oscillator test circuit. The transistor figure is the whole loop's frequency over the 5 ns before the release less the test circuit's frequency at the held vctrl. The whole loop then locks 22 mV (ff_cold) and 24 mV (tt) above the held vctrl, where the model's curve puts the same reference, so at the same vctrl the whole loop's oscillator runs several MHz below the 3 ns runs of the test circuit. The note on the one oscillator test circuit found about 3 MHz of this from the slow nodes that the 3 ns runs leave unsettled; the rest was not split out. Most of the -5.7 and -7.9 MHz is therefore this difference between the whole loop and the table, not the restart, and the transistor loop relocks within the times above while taking it out.

## Not run

The exits at ss_hot, at the lowest lock vctrl, and with the reference moved during the standby were not run on transistors; the model covers the lowest and highest lock vctrl at both release ends at every corner (model bench), and the logic bench the moved reference.
