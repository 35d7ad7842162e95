# Release timing after standby

When the logic leaves standby it releases the detector, the dividers and the pump on one clk_logic edge. The detector's first comparison must pair a reference edge with the first feedback edge within ±0.5 ns at tt, ss_hot and ff_cold, whatever the phase at which the oscillator restarts (gamlock architecture, section Divider, detector, pump and filter). A larger error kicks vctrl out of its control range (design review, finding 26).

## Path

| step | element | delay at tt, ss_hot, ff_cold |
|---|---|---|
| retiming | sg13g2_dfrbp_1 on ref_in, RESET_B from div_release, D tied high | 74, 104, 51 ps after fref to Q_N |
| release delay | rhigh 0.5 × 7.5 µm with a 1 × 0.5 µm MOS capacitor on div8's reset | 67, 67, 61 ps |
| first stage | tspc2_armed, reset low, armed only during a high phase of div4 | counts from the rising div4 edge after the first falling edge that follows its arming, 322 ps of low phase |
| count | div16 and fdiv reset high (tspc2_set), so fdiv rises on the seventh rising div4 edge that div8 counts | 6 × 625 ps |
| last edge | div8, div16 and fdiv rising in turn, into the detector's load | 328, 459, 250 ps |

The detector's reset comes from a second sg13g2_dfrbp_1 on fref_logic, whose Q_N drives the detector's rst. Both flip-flops assert their outputs at once when the logic asserts pfd_rst or drops div_release, and release them at the next rising reference edge. The detector leaves reset while that edge is high (0.31 to 0.59 ns after it), so its first comparison takes the following reference edge. div16, fdiv and div64 leave reset through Q and sg13g2_inv_2, because their first clock edges come 0.6 ns or more after the release.

The first fdiv edge then falls one reference period after the retiming edge, less 1250 ps, plus the fixed path and the wait for the first falling div4 edge after the stage's threshold. That wait runs over one 1.6 GHz period as the oscillator's phase moves, so the error is a sawtooth of slope one with a single jump of 625 ps. The error window is 625 ps wide at every corner, and only 375 ps are left for the spread of the fixed path over the corners. The three rising stage delays alone spread by 209 ps.

## Measured error

The model bench runs the release deck of benches/lib/blocks.sh at every corner. The deck holds the reference source with its pin impedance, refbuf with the detector, clk_logic and wire on fref, both retiming flip-flops, the release delay, the four TSPC stages with their loads and the detector. The CML dividers and C2S are driven by a differential sine at 6.4 GHz, exactly 32 reference periods, with the lock point's amplitude from the oscillator table and 100 Ω on each side. The logic's pfd_rst and div_release switch together with 50 ps edges through 200 Ω, 1 ns after the second reference edge, and the third edge retimes them, after C2S's coupling has settled its duty to within 1 ps.

Each run moves the reference by an offset within one 1.6 GHz period. The first run is at offset 0, and pllmeasure release-search halves the offset range that holds the jump until it is narrower than 5 ps, which takes eight runs. The printed extremes are the smallest and largest errors of the runs, widened by the width of that last range, so they bound the true extremes. pllmeasure release-edges also fails a run in which the detector leaves reset outside the retiming edge's high time.

| corner | release_error_min_ps | release_error_max_ps | margin to ±500 ps | CPU of the eight runs |
|---|---|---|---|---|
| tt | -340.5 | +289.3 | 159.5 ps | 87 s |
| ss_hot | -141.9 | +488.0 | 12.0 ps | 84 s |
| ff_cold | -485.4 | +144.4 | 14.6 ps | 86 s |

Figures from the model bench (`signoff sim signoff/gamlock.toml model --corner CORNER`) on the commit that adds this note, schematic with the extracted bank. The whole model bench took 4.4, 4.1 and 5.1 CPU minutes at tt, ss_hot and ff_cold. The margin is small at ss_hot and ff_cold. Mismatch, the reference's range of 195 to 205 MHz (which moves the window by up to ±23 ps) and the crossings were not run.

## Attempts that missed

The first attempts ran a cheaper deck in which a pulse source with the C2S output's 48.5% duty and 30 ps edges stood for div4 (hand runs, schematic, 50 ps and then 10 ps steps of the phase). The later ones ran the release deck above by hand with the same search. All ranges are the first feedback edge less its paired reference edge.

1. The plan's form, the flip-flop on fref_logic, one inverter to every stage and all three stages reset high (first edge on the eighth div4 edge): +60 to +690 ps at tt, +330 to +960 ps at ss_hot and -100 to +525 ps at ff_cold. The seventh edge moves each range 625 ps earlier, to -725 ps at ff_cold. The fixed path spread by 430 ps.
2. The flip-flop on ref_in and Q_N straight to div8's reset cut the spread to 305 ps (-140 to +480, +55 to +680 and -250 to +375 ps on the eighth edge). The eighth edge was still about 180 ps too late and the seventh about 375 ps too early, because a stage that leaves reset takes the next rising clock edge that follows the release by some 60 ps.
3. The armed first stage moves that threshold to the falling edge before, about 320 ps earlier, and the seventh edge then gave -445 to +180, -248 to +377 and -561 to +64 ps. Centring needs 61 ps more at ff_cold and at most 123 ps more at ss_hot. Gate delay grows 1.9 times from ff_cold to ss_hot, which would have left 2 ps.
4. The rhigh delay grows by only 10% from ff_cold to ss_hot, since rhigh loses 20% of its resistance at 125 °C. At 10 µm it gave -325 to +295, -113 to +507 and -471 to +149 ps on the release deck, 7 ps over at ss_hot. The slow ramp into the stage's small reset inverter added 34 ps of spread.
5. A reset inverter and arming stack of twice the width cut the spread from 358 to 342 ps. Driving the arming transistor from Q through the delay instead of through the inverter raised it to 377 ps, and the delay on the flip-flop's clock to 387 ps.
6. The floating arming node followed n2 through the precharge devices and slowed every rising edge of the stage by 4.5 ps at tt, so it has a keeper. With the keeper and 7.5 µm, the hand runs gave -336 to +284, -138 to +483 and -481 to +140 ps.

## Loop decks

The whole-transistor loop decks place their reference from a short slice of the same deck. With the release retimed, the first feedback edge follows the reference, so moving the reference after the slice would move the feedback edge too, by a whole 1.6 GHz period whenever the threshold is crossed. The runs therefore keep the slice's reference and frequency (201 MHz for the ten cycles) until the dividers have left reset, and then walk the reference steadily to its start phase while the detector is held (loop_sources parameters shift, shift_from and shift_to, from pllmeasure loop-times --walk-after). div_release rises at 4 ns, 1 ns before the slice's first reference edge, and the slice runs to 16.5 ns, past the second feedback edge. The detector's release is set one reference period and 1 ns before the edge that meets that feedback edge. The behavioural settling run gets the detector's flip-flop but keeps its divider released by the source, since its start phase is set by the reference delay.

Loop bench at tt on the same commit: settled_ps 0.34, mean error +2.40 ps, model_phase_step 13.09% and model_reference_step 14.40%, each as in the run before the change. The ten transistor cycles met their reference at +3.7 ps against the settling run's +2.40 ps, counted 32 in every period, and raised vctrl by 69 mV.
