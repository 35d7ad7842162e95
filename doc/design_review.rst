Design review
=============

The plan was reviewed before any design work by reviewers who took no part in
writing it and read only the specification, the plan and the locked limits.
No simulation was run for the review. Each finding below was accepted and the
plan carries its fix. A second reading of the plan raised four more cases,
listed after the first ten with what the design does about each. The first
transistor loop was then read as a designer would read it, with short
oscillator runs at tt and ss_hot, and gave findings 15 to 17. The landed
design with the model and the drawn bank was read the same way, with the
kit's mismatch files, one run of the oscillator's enable and tail path at
ff_cold and a clean-clone CI run, and gave findings 18 to 24.

Severity is high where a row of the specification fails at some corner, and
medium where a bench or budget would miss it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - A constant-gm bias makes Icp·R1 move 1.7 to 2.9 times between ff_cold
       and ss_hot, more than the whole 3 to 6 MHz bandwidth window, and the
       oscillator amplitude moves with it.
     - high
     - The bias holds a fraction of vdd across an rppd resistor of R1's type
       and width, so Icp·R1 is a resistor ratio times vdd.
     - Bias testbench: Icp·R1 is 1.813, 1.717 and 1.910 V at tt, ss_hot and
       ff_cold (within 5.3%). Model bench rows bandwidth_low,
       bandwidth_high and phase_margin at every corner.
   * - 2
     - R1 = 10 kΩ, C1 = 21 pF, C2 = 1.3 pF put the closed-loop bandwidth at
       4.77 MHz, and the gain spread then misses 6 MHz.
     - high
     - R1 = 8.8 kΩ, C1 = 24 pF, C2 = 1.5 pF for 4.2 MHz and 62.7° at nominal
       gain.
     - Filter testbench (zero and pole). Unit test test_loop_gain on this
       hand case (4.77 MHz and 62.9° for the old values, 4.21 MHz and 62.6°
       for the new).
   * - 3
     - A one-sided binary search leaves the target up to 74 MHz from the
       band's vmid frequency, so the slowest band cannot lock.
     - high
     - After the binary steps the neighbour across the last decision is
       counted and the nearer band is kept.
     - The loop bench picks its preset band by the same rule from transistor
       runs. Logic bench cases sweep_6240 to sweep_6560 and the sweeps next to
       band 0 and band 15 (nearest band, lock vctrl half a step inside the
       range), and the logic's own unit bench in Icarus.
   * - 4
     - Band 0 is never counted, so the end-band failure rule can neither
       lock where lock is possible nor end an impossible calibration.
     - high
     - The final neighbour count measures the chosen band itself, retries
       are bounded, and an end band fails to cal_fail (see case 11).
     - Logic bench cases end_0_outer and end_15_outer (lock), beyond_0 and
       beyond_15 (cal_fail within a set time, pump tristated).
   * - 5
     - Kit flip-flops cannot give a 150 to 250 ps reset pulse. Both pump
       switches stay on up to 0.55 ns at ss_hot, and 5% mismatch then gives
       30 to 33 ps of static error.
     - high
     - The reset pulse is budgeted as measured (at most 0.6 ns) and the
       replica amplifier holds the up current to the down current within 2%
       over the control range.
     - pfd_cp bench: both-on 350 ps at tt and 496 ps at ss_hot once the
       reset path became one kit a21oi gate (607 ps before). The pump
       testbench now feeds the pump from the bias block, and up and down
       match within 0.75% at 0.3 V, vmid and vdd - 0.3 V at every corner.
       Rows static_phase_error and reference_spur with 10 mismatch samples
       at every corner.
   * - 6
     - In standby the reference keeps clocking the detector against a
       stopped feedback, and the pump dumps 0.5 to 1 pC at exit.
     - high
     - The detector has its own reset (pfd_rst), held through standby, and
       the lock detector is frozen and cleared.
     - Logic bench cases standby_100us at 195, 200 and 205 MHz (no loss of
       lock, charge of the first detector cycle after release, relock). The
       transistor run of the standby exit and the measured droop are not
       built, and the relock row stays open.
   * - 7
     - The cold-lock budget left out the lock detector and reached 18 µs
       with no settling.
     - medium
     - Shorter waits and counts (8 cycles, 128 and 256), lock after 4 windows
       of 64 cycles, about 13.5 µs in all.
     - Model bench row cold_lock at 195, 200 and 205 MHz at every corner,
       with its breakdown. Logic bench check of the lock flag's delay.
   * - 8
     - The loop bench's time-out covers its whole command, so a 22 to 30
       minute transistor run fails every loop row at once.
     - medium
     - The loop bench measures only what its run needs, times a 12.5 ns
       slice of the transistor deck first and prints the projected and
       actual minutes, and sets its own time-out.
     - Loop bench (projected minutes of a whole-transistor run and the
       actual minutes of each run). Both the lock rows and the reference
       step take the two-run substitute, and the whole-transistor settling
       run is the make target loop-transistor.
   * - 9
     - Off bank switches with their nodes at vdd see 1.41 to 1.58 V, and the
       stress bound as written capped the amplitude at 0.12 V.
     - medium
     - Off nodes are biased at vmid, and the 1.32 V bound applies per device
       to \|Vgs\|, \|Vgd\| and \|Vds\|.
     - Oscillator bench (largest \|Vgs\|, \|Vgd\| and \|Vds\| of the tank,
       bank, varactor, first divider and buffer devices at every corner):
       1.28 V at ff_cold with the extracted bank (clean-clone CI of commit
       c5b02b2), after the first divider and the output buffer were
       AC-coupled to the tank.
   * - 10
     - A pump trim keyed to the band does not follow the oscillator gain,
       which depends on the output frequency and the varactor slope.
     - medium
     - icp_trim is a plain register with one reset value, and the staggered
       varactor bias holds the slope.
     - Pump testbench (current at trim codes 0, 3 and 7). Model bench rows
       bandwidth_low, bandwidth_high and phase_margin at every band and lock
       point with the reset trim.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 11
     - With cap_cmim 10% low, a 195 MHz reference locks in band 15. A later
       move of the reference to 205 MHz needs 320 MHz more than one band
       spans, lock is lost, band 15 is retried and cal_fail is set at once,
       although lower codes cover the new target. Band 0 fails the same way
       when the reference falls, and so does a reference change in standby.
     - high
     - The immediate cal_fail of an end band applies only after a fresh
       search at the present reference has chosen that band. Any other
       failure in band 0 or 15 starts a search first.
     - Logic bench cases moved_up_15, moved_down_0, standby_moved_up_15 and
       standby_moved_down_0 (relock in another band without cal_fail).
   * - 12
     - Agreement taken as the rms difference over the larger peak excursion
       is diluted by the short vctrl pulse of a phase step: a model whose
       vctrl never moves scores 19.9% and passes the 20% row, and a model
       of half the right amplitude scores 10%.
     - high
     - The rms difference is divided by the rms of the transistors' own
       excursion over the same window, taken from the initial value for the
       phase step and from the final value for the reference step.
     - Unit test test_agreement (flat 100%, half amplitude 50%, swapped sign
       200%). Loop bench rows model_phase_step and model_reference_step.
   * - 13
     - The pump bench named no control voltage, so the static error and spur
       could pass at vmid while a sample with more mismatch near 0.3 V
       breaks the 30 ps row wherever the loop settles there.
     - medium
     - Every pfd_cp sample is run at 0.3 V, vmid and vdd - 0.3 V, and the
       worst static error and spur are reported, with the highest measured
       Kvco over all lock points.
     - pfd_cp bench, 10 samples at every corner, three control voltages
       each (rows static_phase_error and reference_spur).
   * - 14
     - The jitter sources left out the bias block, whose divider sets the
       varactor bias. A 30 kΩ source at 125 °C gives -104 dBc/Hz at 1 MHz
       through 335 MHz/V with no decoupling, the whole phase-noise row.
     - high
     - The varactor bias ladder has a low source resistance and cap_cmim
       decoupling. The phase_noise deck includes the transistor bias with
       kicks at its varactor-bias and tail-bias outputs, and the jitter
       estimator lists the bias block and output buffer as sources.
     - phase_noise bench by source (bias, varactor bias taps, varactor gate
       resistors), row phase_noise. The jitter estimator's bias and output
       buffer terms (model bench, row jitter).

First transistor loop
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 15
     - Band 8 at tt with vctrl held by 1.2 pF gives 478, 491, 413, 321 and
       215 MHz/V over 0.1 V steps from 0.35 to 0.85 V, because the three
       varactor groups all turn over below 0.6 V. The bandwidth then spans
       2.3 to 6.75 MHz over the lock points and corners. The benches printed
       a band average and a secant, which hide it.
     - high
     - The varactor bias taps spread the groups' turnovers over the control
       range, and every bench and the model use the local dF/dV at the lock
       point.
     - vco bench (kvco_local_min_mhz_v and kvco_local_max_mhz_v over each
       band's lock range). Model bench rows bandwidth_low, bandwidth_high
       and phase_margin at every corner.
   * - 16
     - The tail filter of 25 kΩ and 1.9 pF has its pole at 3.35 MHz, so the
       resistor's noise reaches the tail at 1 MHz. With -25 MHz/mA of
       pushing the hand estimate is -103.7 dBc/Hz before flicker.
     - high
     - The tail filter's pole moves well below 1 MHz, the mirror ratio is
       reduced and the varactor bias is chosen for low pushing.
     - phase_noise bench, ISF estimate by source in every band that can lock
       at 6.24 and 6.56 GHz, at every corner (row phase_noise). vco bench
       pushing figure.
   * - 17
     - The static bench fed the pump from an ideal 50 µA, drove both detector
       inputs with identical ideal edges and loaded vctrl with 0.3 pF. It
       printed +2.9 ps at tt where the loop settled at -14.2 ps, so it would
       pass a sample that breaks 30 ps in the loop.
     - high
     - The pfd_cp bench drives the detector through refbuf and tspc2 with
       their loads, feeds the pump from the bias block and puts the
       varactor network on vctrl. Its error without mismatch must agree
       with the loop's within 2 ps before mismatch is trusted.
     - pfd_cp bench, rows static_phase_error and reference_spur with 10
       samples. The bench's error without mismatch at the loop's lock vctrl
       is not printed at present, because that vctrl came from another
       bench (finding 23). The comparison with the loop comes back with the
       bench's own lock point (finding 18) and stands open in the pending
       list as pfd_cp_agreement.

Model and drawn bank
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 18
     - The static phase error holds only for the signed-off seeds. Five
       hand-run samples at tt gave 15.7 to 34.4 ps (mean 23.6, σ 7.9) and
       one at ss_hot 36.1 ps, against 30 ps. The note on its cause took the
       kit's mismatch as not shrinking with area, which holds only for the
       2 nm length and 4 nm width spreads.
     - high
     - The pump switches are driven by the project's own drivers, at least
       ten times the W·L of the kit cell devices and longer than minimum,
       with one common turn-off node, and the both-on time is cut. The
       spread is judged by its σ over many seeds.
     - pfd_cp bench, row static_phase_error with 10 samples at tt in CI,
       and make pfd-seeds with 30 seeds at tt and ss_hot outside CI: mean +
       3σ 19.97 and 27.44 ps, against 40.11 and 51.50 ps before (note on
       the static phase error over many seeds). ss_hot misses the 20 ps
       design target and stands in the pending list (static_error_spread).
       make pfd-paths times each stage over 30 seeds. The note on the
       static error under mismatch is corrected.
   * - 19
     - The loop bench gave the model the behavioural oscillator's curve, so
       the agreement rows covered only the detector, pump and filter. The
       model's own table sat 1.2 MHz higher with 2 to 4% less local gain.
     - high
     - The model runs on its own parameter file, unmodified, and the
       behavioural oscillator takes the model's own curve of the band with
       the divider figures of the same block runs. The whole-transistor
       loop is run at every corner outside CI.
     - loop bench rows model_phase_step and model_reference_step on the
       unmodified file, and osc_model_ghz, osc_behavioural_ghz and their
       local gains printed side by side. The recorded make loop-transistor
       at three corners is not run yet and stands in the pending list.
   * - 20
     - The restart bypass is an RC one-shot from vco_en. After a 0.25 µs
       standby at ff_cold it never closes, and the tail carries 1.40 mA at
       div_release against 1.98 mA, recovering over 2.9 µs.
     - medium
     - The bypass is driven by the logic for the whole restart, and the tail
       filter is in a defined state in standby.
     - The logic's tail_bypass closes the bypass in off, start-up, standby
       and restart, and the one-shot is gone. The model bench's restart decks
       after 0.25 µs and 100 µs of standby at every corner, and its
       relock_us and relock_short_us. logiccheck cases standby_short_* and
       standby_long_* relock within 2 µs without a loss of lock, a search
       or a preset. make standby-exit runs the whole transistor loop out
       of 0.25 µs of standby at ff_cold beside the model's relock (note on
       the standby exits on transistors).
   * - 21
     - The model releases the dividers at the reference edge, so its first
       feedback edge comes 0.655 ns late where the transistors take 1.0 to
       1.6 ns, and it held leak_a = 0 and restart_s = 0.3 µs typed in.
     - medium
     - The model takes the delay from the reference edge to the first
       feedback edge, the restart time and the leakage on vctrl from short
       transistor decks at the corner.
     - The model bench measures the release error over the 1.6 GHz phase
       (release deck), the restart offset after a short and a long standby
       and the leakage on vctrl from 0 to vdd at every corner, and prints
       them beside relock_us. restart_s, leak_a and release_latency_s are no
       longer read (unit tests of the model's release, restart and leakage
       in test_model_relock).
   * - 22
     - CI took 45 to 55 minutes on 8 cores and about 350 core-minutes, so a
       2-core machine could not land within 120 minutes.
     - high
     - CI's cost is budgeted in core-minutes, at most 150 for the whole run,
       and each bench measures only what its rows need, once.
     - Every bench prints cpu_minutes and wall_minutes. The note on CI run
       time records each clean-clone run with its command, commit and CPU.
   * - 23
     - The pfd_cp bench held a per-corner amplitude, loop error and lock
       vctrl typed in from a run that no longer existed, and printed the
       loop's -10.7 ps as loop_mean_error_ps.
     - medium
     - A bench measures every figure it uses at its corner, in its own run.
     - pfd_cp bench: the amplitude comes from its own run of the
       oscillator test circuit, and the loop's figures are gone.
   * - 24
     - The oscillator was measured in seven test circuits with different
       loads on vctrl, and the model's table and the behavioural fit
       differed by 1.2 MHz.
     - medium
     - One test circuit with the real loads serves every bench, and a
       frequency is taken only after the amplitude has settled.
     - benches/lib/oscillator_circuit.sp in the vco, phase_noise, model,
       loop and pfd_cp benches and the tank sweep, and pllmeasure freq
       --settled in each of them. Loop bench figures osc_model_ghz and
       osc_behavioural_ghz.

Standby plan and detector drivers
---------------------------------

The standby plan and the planned detector drivers were read again before
either was built, looking for faults at mode changes and at the limits of the
release. Nothing was simulated for this reading. The vctrl swings are
closed-form responses of the linear loop, and the driver delays come from the
kit's typical and slow Liberty tables.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 25
     - The tail bypass of finding 20 has no logic output and no port, and
       the oscillator still holds the RC one-shot. After a 0.25 µs standby
       at ff_cold the tail carries 1.40 mA at release against 1.98 mA. The
       model starts the oscillator at f(band, vctrl) restart_s after vco_en
       whatever the standby's length, so its relock passes where the
       transistors fail.
     - high
     - A flopped logic output, tail_bypass, high in STANDBY and RESTART and
       low from ARM on, closes the bypass and holds the tail filter in a
       defined state. The model takes the oscillator's frequency offset
       against time after vco_en from transistor restart decks after a
       short and a long standby.
     - logic_tb checks tail_bypass against the state in every cycle, and
       logiccheck checks it over every case. The restart decks at each
       corner feed the model, which picks the set nearest the time vco_en
       was low, and the model bench prints relock_us and relock_short_us.
       make standby-exit takes the whole transistor loop out of standby
       after 0.25 µs at ff_cold and 100 µs at tt, the leakage applied as
       measured, beside the model (note on the standby exits on
       transistors).
   * - 26
     - The first feedback edge after release comes 1.0 to 1.6 ns after its
       reference edge, about 2 ns at slow with the logic's clock tree. A
       linear loop answers with vctrl 0.33 to 0.58 V above its held value,
       out of the control range from most lock points, where the pump's
       replica amplifier rails.
     - medium
     - The release is timed so that the detector's first comparison pairs a
       reference edge with the first feedback edge within ±0.5 ns at every
       corner. The whole path is measured, not summed, and the model's
       tables reach from 0 to vdd.
     - logic_tb checks that pfd_rst, div_release and pump_en change on one
       edge. The model bench's release deck prints release_error_min_ps and
       release_error_max_ps at every corner, and relock_us and
       relock_short_us at the highest and lowest lock vctrl at both ends of
       that error, with the pump, leakage and the lock bands' oscillator
       rows reaching from 0 to vdd. make standby-exit gives the phase error
       at the first detector comparison of the whole transistor loop
       beside the model's (note on the standby exits on transistors).
   * - 27
     - Drivers of ten times the kit cell's W·L on the kit flip-flops'
       outputs add 70 to 110 ps and a σ of 4 to 9 ps on the down path, and
       one common turn-off node of 68 fF on the kit a21oi slows its fall to
       304 ps, so the both-on time would not shrink. The dump amplifier's
       offset adds 2 to 3 ps of σ that no budget listed.
     - medium
     - The flip-flops' own spread was measured first and dominated, so the
       detector is built of the project's own dynamic latches. Both
       switches are turned off from one node, driven by an own buffer,
       through one own NOR2 each (and an inverter on the up side), before
       the latches are cleared. The dump amplifier's pairs are sized for
       an offset σ of at most 1 mV and it runs at three times the current.
     - pfd_cp bench's static error with 10 samples at tt, and the recorded
       runs of 30 seeds at tt and ss_hot with make pfd-seeds (note on the
       static phase error over seeds). Rows dead_zone and dead_zone_pulses
       on the detector bench at every corner.
