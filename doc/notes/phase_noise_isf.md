# Phase noise from the impulse sensitivity function

The phase_noise bench estimates the oscillator's phase noise at 1 MHz by the method of Hajimiri and Lee (A General Theory of Phase Noise in Electrical Oscillators, IEEE JSSC 33(2), 1998). Each device's noise current is weighted by the tank's impulse sensitivity at the point of the cycle where it flows, so the estimate names the devices that set the figure. It covers every band that can lock at 6.24 GHz and at 6.56 GHz, and the row takes the worst. The decks instance the one oscillator test circuit (`benches/lib/oscillator_circuit.sp`) that every oscillator bench uses, with vctrl behind 8.8 kΩ and C2.

## Runs

| run | steps | bands | what it gives |
|---|---|---|---|
| frequency | 50 a cycle, 3.0 ns, frequency from 2.5 ns on once the amplitude has settled | every candidate | f(band, vctrl) for the band model and the lock point |
| slow-port kicks | 50 a cycle, 11 ns | every band that can lock | frequency sensitivity of the varactor gates, tail gate and vmid, amplitude and tank power |
| slow-node .noise | one bias point | every band that can lock | noise voltage of each slow node |
| tank impedance | .ac, tail off | every band that can lock | Q and parallel resistance for Leeson's figure |
| tank kicks | 100 a cycle, kicks 3 cycles apart | one for each target | ISF of the differential and common-mode tank charge |
| frozen bias points | .noise at 16 phases, both frequencies in one call | one for each target | each device's noise current into the tank |

The bench predicts both ends of every band from three frequency runs, since 1/f² is close to linear in the bank code. Every band whose predicted range comes within half a band step of the target gets one run at the predicted vctrl and a step along the predicted slope. A band whose control range ends more than 5 MHz short of the target cannot lock and is dropped. The estimate's own run must then lie within 20 MHz of the target, or the bench fails.

## Shared tank run

The tank kick run and the 16-point .noise take about 2.6 of the 3 minutes that a full estimate needs at one lock point, so they run only once for each target. They run in the band whose lock vctrl lies nearest the middle of the control range (0.6 V at 1.2 V), and every other band at that target takes its tank sources (pair, tail, varactor, bank, coil, loads) from there. Each band keeps its own slow-port run and its own slow-node .noise, because the bias path's weight is the pushing, which changes by hundreds of MHz/V between bands. The slow nodes' bias point is taken at phase 0 of the slow-port run's last cycle before its first kick. A band's total is the power sum of the shared tank sources and its own slow-port sources (`pllnoise isf --tank-noise`).

This rests on the tank's own sources staying nearly the same over the bands of one target. In the full signoff run at tt (schematic, every band with its own tank run, worst -108.2 dBc/Hz in band 5 at 6.560 GHz), their sum was:

| target | bands | tank sources, dBc/Hz at 1 MHz | spread |
|---|---|---|---|
| 6.24 GHz | 9 to 13 | -112.51 to -112.33 | 0.18 dB |
| 6.56 GHz | 2 to 6 | -113.06 to -112.72 | 0.34 dB |

With the shared tank run the bench took 9 minutes at tt for ten lock points (signoff, schematic), against 31 minutes with a tank run in every band, so its time limit is 25 minutes. It gave -108.6 dBc/Hz in band 5 at 6.560 GHz, vctrl 0.738 V, with the tank sources from band 4. The full run's -108.2 dBc/Hz was made before the tail filter went to 300 kΩ, which lowered the tail filter's share from -116.7 to -119.7 dBc/Hz in band 4, the band that ran in full both times.

The bench prints pn_tank_band with the worst case, and case_low_tank_band and case_high_tank_band for every case of each target. The model bench uses oscillator_noise_quick in one band (8 bias points and 50 steps a cycle in the kick run), which reads 0.2 dB above the full form at tt. The kick run took 200 steps a cycle and kicks 4 cycles apart until the note on the phase_noise bench's cost, which gives the figures of the lighter run against the kit notes' 200 steps a cycle for jitter.

## Kicks

The tank run carries 12 differential kicks (5 fC into tankp and out of tankn, about 2% of the tank's charge swing) and 8 common-mode kicks (5 fC into each tank node), 3 cycles apart. Each kick lands a fraction of a cycle later in the cycle than the one before, so the kicks cover the cycle once. Each kick's phase shift is the step in a fit of the zero-crossing times between its neighbours, with a quadratic for the slow drift of the settling bias, leaving out half a cycle after the kick. A Fourier series of up to 5 harmonics is fitted to the shifts. The estimator keeps the ISF as phase shift per coulomb, so the tank's q_max never has to be known.

The varactor bias, tail gate and vmid change the frequency, not the phase, and their nodes hold a step for nanoseconds. They are kicked in a separate run, and the cycle frequency is fitted against the cycle-averaged node voltages. The varactor gates of a group are kicked together, because the tap's noise reaches both gates.

## Frozen bias points

For the noise we hold tankp and tankn with ideal sources at the kick run's voltages at 16 phases of the cycle before the first kick, and let every other node find its operating point. The sources then absorb the noise current that each device pushes into the tank, which is exactly what the kicks stand for. Three .noise outputs, (ip - in)/2, (ip + in)/2 and ip, give each device's differential and common-mode current and their correlation. The ISF is then applied at each phase (Γ_eff = Γ·α), so nothing has to be assumed about how a device's noise follows the cycle.

Note the limits of the frozen points:

- Nodes that are AC-coupled to the tank (varactor gates, bank switch nodes) keep their DC bias in the frozen points, while in the run they follow the swing. Their channel noise is small next to the pair and the coil.
- A device's noise is taken at the oscillation frequency for the 1/f² part and at 1 MHz for the excess, which the estimator treats as flicker. The correlated part uses the mean of Γ_eff over the cycle, and the sign of each device's current is taken from its larger component (differential or common mode), with the other's sign from the cross term.
- The slow nodes are read at one bias point with .noise at 1 MHz and 100 kHz, and each contributes (K·v_n)²/(2 f_m²). Their density is split into a flat part and a part falling as 1/f. Noise filtered below 1 MHz also falls between the two frequencies, so the printed 1/f³ corner can be above the devices' own flicker corner.
- The loop filter's resistor is left out (noisy=0), since the jitter estimate shapes it with the loop.
- .noise runs with the default solver, since KLU breaks it.

## Sources

| source | devices | path |
|---|---|---|
| pair | cross-coupled pair | tank ports |
| tail | tail device | tank ports |
| tail_mirror | mirror diode, enable switches | tail gate |
| tail_filter | filter resistor and capacitor, restart bypass | tail gate |
| bias | bias block (ib_vco mirror and amplifier) | tail gate |
| varbias | varactor bias ladder (taps vvar1 to vvar3) | varactor gates |
| varactor_gate | 20 kΩ gate resistors | varactor gates |
| varactor | varactor devices and their coupling capacitors | tank ports |
| bank | bank switches and their bias resistors | tank ports |
| bank_bias | vmid divider and bank control switches | vmid |
| coil | winding and substrate resistors | tank ports |
| loads | first divider, output buffer, converter load | tank ports |

## Check against an analytic tank

The unit tests build a parallel RLC of 0.4 pF, 300 Ω and 0.6 V with Γ = -sin x and its resistor's 4kT/R. The closed form kT/(R C² V² Δω²) is -112.16 dBc/Hz at 1 MHz, and the estimator gives it within 0.01 dB, both from Γ given directly and from synthetic kicks read through the zero crossings. A flicker case, a common-mode source, slow ports, tank rows shared from another table, kicks with negative charge and broken inputs are tested too.
