# Block benches at the crossings

The locked corners pair slow devices with heat, low supply and wcs passives, and fast devices with cold, high supply and bcs passives. The supply (1.2 V ±5%) and temperature (-40 to 125 °C) ranges also allow the crossings below. The testbenches of the reference buffer, the divider chain, the output buffer, the filter, the bias block, the oscillator, the pump and the detector ran once at each crossing, outside CI. Every figure here is from the schematic, and the oscillator's figures are from the schematic with the bank extracted from its layout.

| crossing | devices | passives (res, cap, hbt) | vdd | temperature |
|---|---|---|---|---|
| ss_cold_wcs | ss | wcs | 1.14 V | -40 °C |
| ss_cold_bcs | ss | bcs | 1.14 V | -40 °C |
| ff_hot_low | ff | bcs | 1.14 V | 125 °C |
| ff_hot_low_wcs | ff | wcs | 1.14 V | 125 °C |
| ss_bcs | ss | bcs | 1.14 V | 125 °C |
| ff_wcs | ff | wcs | 1.26 V | -40 °C |

ff_hot_low takes the bcs passives of the fast corner, which give the CML stages their lowest load resistance, and ff_hot_low_wcs the other end. benches/lib/header.sh knows every crossing by name, so a deck runs at one with `benches/run.sh benches/c2s.sp ss_cold_wcs`, and `make blocks CORNER=ss_bcs` runs every block bench there.

## Pass criteria

| block | passes when |
|---|---|
| refbuf | both output edges (10 to 90%) take at most 50 ps |
| tspc2 | exact division of 1.6 GHz and 200 MHz, output within 0.1 V of both rails |
| c2s | exact 1.6 GHz behind both CML stages, duty cycle 45 to 55%, output within 0.1 V of both rails |
| cmldiv_a | exact division of 6.4 GHz, and at 0.3 V of input an unbroken division range from 5.9 GHz or lower to 6.9 GHz or higher |
| cmldiv_b | exact 1.6 GHz behind cmldiv_a, loaded by c2s |
| outbuf | at least 300 mV differential peak at the converter's clock input |
| lpf | phase lead of at least 55° at the 2.8 MHz crossover of gamlock architecture (section Divider, detector, pump and filter), and vctrl within 10 mV of the settled vmid within 1 µs of preset |
| bias | Icp·R1 and the oscillator tail current within ±10% of their tt values, and every ib output working: the swept output changes by at most 5% over the receivers' 0.45 to 0.75 V window, the pump's receiving diode sits inside that window, and the pump output reaches 99% of its operating-point current within the 3 µs start-up run |
| vco | lowest frequency of band 15 at most 6.24 GHz, highest of band 0 at least 6.56 GHz, overlap of adjacent bands at least 30% (rows band_low, band_high and band_overlap), and at the fast crossings no \|Vgs\|, \|Vgd\| or \|Vds\| above 1.32 V |
| cp | up and down currents at trim code 3 within 2% of each other at vctrl 0.3 V, vmid and vdd - 0.3 V |
| pfd | both switch pulses at least 100 ps long at an offset of 1 ps either way (row dead_zone_pulses), the net pulse following the offset by at least 0.5 ps/ps between -1 and +1 ps (row dead_zone), and both switches on together for at most 0.6 ns at zero offset |

gamlock architecture gives no figure for the reference buffer or the output buffer, so the 50 ps and 300 mV bounds are ours. The phase lead is atan(2.8 MHz / zero) - atan(2.8 MHz / pole), which is the margin at that crossover. The 1 µs is the start-up budget before the band search counts for the first time.

The ±10% of the bias comes from the design review of the architecture (finding 1), and the 1.32 V bound from finding 9, which applies it at the fast corner, so only ff_hot_low, ff_hot_low_wcs and ff_wcs are judged on it. The bias bench sweeps ib_buf alone, but the five 50 µA outputs and ib_vco are copies of the reference device on one gate, so ib_buf stands for all of them. An output device leaving saturation inside the window would lose much more than 5% there. The pump's 2% and the detector's 0.6 ns come from gamlock architecture (section Divider, detector, pump and filter). The ±10 ps around the 50 ps offset is our bound.

## Results

The rows at tt, ss_hot and ff_cold come from the same runs as the crossings. The bias and oscillator rows come from hand runs of commit 587760b, with `benches/run.sh benches/bias.sp CORNER` and, after `make build layout extract`, `benches/command.sh benches/vco_bench.sh CORNER`. The filter rows are from the mended filter on its new bench (see the note on the filter preset), at every locked corner and crossing.

### Reference buffer (benches/refbuf.sp)

| corner | delay, rise and fall | edges, rise and fall | power | result |
|---|---|---|---|---|
| tt | 98, 99 ps | 34.5, 31.7 ps | 12.8 µW | pass |
| ss_hot | 120, 122 ps | 44.4, 41.4 ps | 11.3 µW | pass |
| ff_cold | 80, 78 ps | 28.3, 26.2 ps | 14.7 µW | pass |
| ss_cold_wcs | 124, 126 ps | 37.4, 35.3 ps | 11.3 µW | pass |
| ss_cold_bcs | 124, 126 ps | 37.4, 35.3 ps | 11.3 µW | pass |
| ff_hot_low | 89, 85 ps | 36.6, 35.0 ps | 12.7 µW | pass |
| ff_hot_low_wcs | 89, 85 ps | 36.6, 35.0 ps | 12.7 µW | pass |
| ss_bcs | 120, 122 ps | 44.4, 41.4 ps | 11.3 µW | pass |
| ff_wcs | 80, 78 ps | 28.3, 26.2 ps | 14.7 µW | pass |

### TSPC divider (benches/tspc2.sp)

| corner | output at 1.6 GHz in | clock to q, rise and fall | release latency | output at 200 MHz in, high and low | result |
|---|---|---|---|---|---|
| tt | 800.0 MHz | 95, 166 ps | 658 ps | 100.002 MHz, 1.23 V and -0.03 V | pass |
| ss_hot | 800.0 MHz | 129, 228 ps | 693 ps | 100.003 MHz, 1.17 V and -0.03 V | pass |
| ff_cold | 800.0 MHz | 72, 126 ps | 636 ps | 100.002 MHz, 1.29 V and -0.03 V | pass |
| ss_cold_wcs | 800.0 MHz | 122, 216 ps | 686 ps | 100.002 MHz, 1.18 V and -0.04 V | pass |
| ss_cold_bcs | 800.0 MHz | 122, 216 ps | 686 ps | 100.002 MHz, 1.18 V and -0.04 V | pass |
| ff_hot_low | 800.0 MHz | 92, 159 ps | 655 ps | 100.003 MHz, 1.16 V and -0.03 V | pass |
| ff_hot_low_wcs | 800.0 MHz | 92, 159 ps | 655 ps | 100.003 MHz, 1.16 V and -0.03 V | pass |
| ss_bcs | 800.0 MHz | 129, 228 ps | 693 ps | 100.003 MHz, 1.17 V and -0.03 V | pass |
| ff_wcs | 800.0 MHz | 72, 126 ps | 636 ps | 100.002 MHz, 1.29 V and -0.03 V | pass |

### CML to CMOS converter (benches/c2s.sp)

| corner | output | duty cycle | high and low | tank to output delay | power | result |
|---|---|---|---|---|---|---|
| tt | 1.6000 GHz | 48.6% | 1.25 V and -0.03 V | 250 ps | 0.62 mW | pass |
| ss_hot | 1.5999 GHz | 48.7% | 1.19 V and -0.03 V | 302 ps | 0.43 mW | pass |
| ff_cold | 1.6000 GHz | 48.2% | 1.30 V and -0.03 V | 221 ps | 0.79 mW | pass |
| ss_cold_wcs | 1.5999 GHz | 49.4% | 1.22 V and -0.07 V | 287 ps | 0.41 mW | pass |
| ss_cold_bcs | 1.6000 GHz | 49.3% | 1.21 V and -0.06 V | 274 ps | 0.48 mW | pass |
| ff_hot_low | 1.6000 GHz | 47.8% | 1.16 V and -0.01 V | 235 ps | 0.61 mW | pass |
| ff_hot_low_wcs | 1.5999 GHz | 48.6% | 1.17 V and -0.02 V | 261 ps | 0.55 mW | pass |
| ss_bcs | 1.6000 GHz | 48.5% | 1.18 V and -0.03 V | 283 ps | 0.50 mW | pass |
| ff_wcs | 1.6000 GHz | 48.9% | 1.31 V and -0.03 V | 236 ps | 0.74 mW | pass |

### First CML divider (benches/cmldiv_a.sp)

| corner | output | swing | range at 0.3 V | largest \|Vgs\|, \|Vgd\| | power | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.2000 GHz | 341 mV | 4.9 to 10.0 GHz | 1.181, 1.048 V | 3.01 mW | pass |
| ss_hot | 3.2000 GHz | 288 mV | 4.9 to 8.5 GHz | 1.283, 1.167 V | 2.61 mW | pass |
| ff_cold | 3.2000 GHz | 343 mV | 4.9 to 10.0 GHz | 1.083, 0.912 V | 3.25 mW | pass |
| ss_cold_wcs | 3.2000 GHz | 356 mV | 4.9 to 8.5 GHz | 1.336, 1.254 V | 2.87 mW | pass |
| ss_cold_bcs | 3.2000 GHz | 307 mV | 4.9 to 10.0 GHz | 1.255, 1.154 V | 2.71 mW | pass |
| ff_hot_low | 3.2000 GHz | 234 mV | 4.9 to 8.5 GHz | 1.057, 0.878 V | 2.60 mW | pass |
| ff_hot_low_wcs | 3.2000 GHz | 306 mV | 4.9 to 8.5 GHz | 1.133, 0.985 V | 2.77 mW | pass |
| ss_bcs | 3.2000 GHz | 217 mV | 4.9 to 8.5 GHz | 1.205, 1.063 V | 2.46 mW | pass |
| ff_wcs | 3.2000 GHz | 410 mV | 4.9 to 10.0 GHz | 1.155, 1.020 V | 3.48 mW | pass |

### Second CML divider (benches/cmldiv_b.sp)

| corner | output | swing | delay | power | result |
|---|---|---|---|---|---|
| tt | 1.5999 GHz | 433 mV | 88 ps | 1.83 mW | pass |
| ss_hot | 1.5999 GHz | 428 mV | 88 ps | 1.72 mW | pass |
| ff_cold | 1.6000 GHz | 400 mV | 86 ps | 1.92 mW | pass |
| ss_cold_wcs | 1.5999 GHz | 480 mV | 91 ps | 1.76 mW | pass |
| ss_cold_bcs | 1.6000 GHz | 386 mV | 81 ps | 1.68 mW | pass |
| ff_hot_low | 1.6000 GHz | 340 mV | 79 ps | 1.70 mW | pass |
| ff_hot_low_wcs | 1.5999 GHz | 436 mV | 92 ps | 1.79 mW | pass |
| ss_bcs | 1.6000 GHz | 335 mV | 75 ps | 1.63 mW | pass |
| ff_wcs | 1.6000 GHz | 505 mV | 96 ps | 2.01 mW | pass |

### Output buffer (benches/outbuf.sp)

| corner | swing at the converter input | lowest output level | largest \|Vgs\| | power | result |
|---|---|---|---|---|---|---|---|
| tt | 496 mV | 0.67 V | 1.198 V | 5.85 mW | pass |
| ss_hot | 454 mV | 0.63 V | 1.286 V | 5.34 mW | pass |
| ff_cold | 490 mV | 0.75 V | 1.121 V | 6.16 mW | pass |
| ss_cold_wcs | 552 mV | 0.55 V | 1.318 V | 5.89 mW | pass |
| ss_cold_bcs | 476 mV | 0.64 V | 1.264 V | 5.58 mW | pass |
| ff_hot_low | 400 mV | 0.71 V | 1.093 V | 5.05 mW | pass |
| ff_hot_low_wcs | 466 mV | 0.62 V | 1.149 V | 5.36 mW | pass |
| ss_bcs | 386 mV | 0.72 V | 1.234 V | 5.00 mW | pass |
| ff_wcs | 573 mV | 0.65 V | 1.170 V | 6.48 mW | pass |

### Loop filter (benches/lpf.sp)

| corner | zero | pole | phase lead at 2.8 MHz | preset settling | result |
|---|---|---|---|---|---|
| tt | 0.751 MHz | 12.72 MHz | 62.6° | 621 ns | pass |
| ss_hot | 0.612 MHz | 10.55 MHz | 62.8° | 749 ns | pass |
| ff_cold | 0.933 MHz | 15.49 MHz | 61.3° | 509 ns | pass |
| ss_cold_wcs | 0.626 MHz | 10.80 MHz | 62.9° | 819 ns | pass |
| ss_cold_bcs | 0.933 MHz | 15.49 MHz | 61.3° | 573 ns | pass |
| ff_hot_low | 0.912 MHz | 15.13 MHz | 61.5° | 492 ns | pass |
| ff_hot_low_wcs | 0.612 MHz | 10.55 MHz | 62.8° | 729 ns | pass |
| ss_bcs | 0.912 MHz | 15.13 MHz | 61.5° | 509 ns | pass |
| ff_wcs | 0.626 MHz | 10.80 MHz | 62.9° | 754 ns | pass |

### Bias (benches/bias.sp)

| corner | Icp·R1 | oscillator tail current | ib_cp, ib_vco | pump's receiving diode | ib_buf change over 0.45 to 0.75 V | start-up to 99% | result |
|---|---|---|---|---|---|---|---|
| tt | 1.813 V | 2.003 mA | 50.0, 200.2 µA | 0.564 V | 1.35% | 1.07 µs | pass |
| ss_hot | 1.717 V | 1.664 mA | 42.2, 169.2 µA | 0.592 V | 1.47% | 1.11 µs | miss (tail current) |
| ff_cold | 1.910 V | 2.415 mA | 59.0, 236.2 µA | 0.535 V | 1.29% | 1.00 µs | miss (tail current) |
| ss_cold_wcs | 1.716 V | 1.670 mA | 43.4, 174.1 µA | 0.601 V | 1.77% | 1.37 µs | miss (tail current) |
| ss_cold_bcs | 1.714 V | 2.019 mA | 52.9, 212.2 µA | 0.625 V | 1.74% | 1.34 µs | pass |
| ff_hot_low | 1.724 V | 2.096 mA | 51.8, 207.3 µA | 0.523 V | 1.52% | 1.02 µs | pass |
| ff_hot_low_wcs | 1.726 V | 1.742 mA | 42.5, 170.0 µA | 0.489 V | 1.45% | 1.02 µs | miss (tail current) |
| ss_bcs | 1.714 V | 2.006 mA | 51.5, 206.2 µA | 0.628 V | 1.55% | 1.10 µs | pass |
| ff_wcs | 1.911 V | 2.006 mA | 48.4, 193.7 µA | 0.511 V | 1.33% | 1.01 µs | pass |

The tail current is read at the oscillator's tank with the tank held at vdd. The start-up time counts from the start of the 1 µs supply ramp. At every case the pump output ends the start-up run at its operating-point current.

### Oscillator (benches/vco_bench.sh)

| corner | lowest frequency (band 15, vctrl 0.3 V) | highest frequency (band 0, vctrl vdd - 0.3 V) | smallest overlap | amplitude, every band at both ends | largest \|Vgs\|, \|Vgd\|, \|Vds\| | power, largest band | result |
|---|---|---|---|---|---|---|---|
| tt | 5.988 GHz | 6.783 GHz | 353% | 0.65 to 0.84 V | 1.225 V | 2.72 mW | pass |
| ss_hot | 5.809 GHz | 6.639 GHz | 277% | 0.46 to 0.68 V | 1.162 V | 2.13 mW | pass |
| ff_cold | 6.146 GHz | 6.890 GHz | 438% | 0.84 to 1.00 V | 1.284 V | 3.44 mW | pass |
| ss_cold_wcs | 5.825 GHz | 6.666 GHz | 280% | 0.52 to 0.73 V | 1.169 V | 2.18 mW | pass |
| ss_cold_bcs | 6.271 GHz | 7.029 GHz | 355% | 0.75 to 0.94 V | 1.196 V | 2.66 mW | miss (band_low) |
| ff_hot_low | 6.159 GHz | 6.887 GHz | 379% | 0.67 to 0.83 V | 1.160 V | 2.67 mW | pass |
| ff_hot_low_wcs | 5.743 GHz | 6.547 GHz | 297% | 0.47 to 0.65 V | 1.160 V | 2.21 mW | miss (band_high) |
| ss_bcs | 6.252 GHz | 7.005 GHz | 354% | 0.68 to 0.88 V | 1.163 V | 2.58 mW | miss (band_low) |
| ff_wcs | 5.741 GHz | 6.567 GHz | 354% | 0.61 to 0.80 V | 1.288 V | 2.85 mW | pass |

The bench runs the oscillator test circuit in every band at both ends of the control range, so the amplitude here is not the one over the lock points. The tt, ss_hot and ff_cold rows repeat the sign-off figures of gamlock (section Oscillator). The bench took 1.2 to 1.8 CPU minutes at every corner.

The oscillator rows above are of the bank of commit 587760b. The bank's unit has grown since (note on the band coverage missed at the crossings), and the vco bench then met band_low and band_high at every crossing, with 41 MHz left at the low end (ss_cold_bcs) and 47 MHz at the high end (ff_hot_low_wcs).

### Pump (benches/cp.sp)

Static currents at trim code 3 with the output held at each level, and the switch edges behind the detector with equal inputs.

| corner | up less down at 0.3 V, vmid, vdd - 0.3 V | down current at vmid | both on | result |
|---|---|---|---|---|
| tt | 0.44, 0.06, 0.03% | 212.7 µA | 274 ps | pass |
| ss_hot | 0.33, 0.07, 0.04% | 176.0 µA | 375 ps | pass |
| ff_cold | 0.72, 0.09, 0.01% | 260.1 µA | 203 ps | pass |
| ss_cold_wcs | 0.50, 0.01, -0.01% | 166.4 µA | 331 ps | pass |
| ss_cold_bcs | 0.41, 0.01, -0.05% | 199.6 µA | 331 ps | pass |
| ff_hot_low | 0.66, 0.16, 0.38% | 233.6 µA | 268 ps | pass |
| ff_hot_low_wcs | 0.81, 0.18, 0.33% | 196.7 µA | 268 ps | pass |
| ss_bcs | 0.27, 0.08, -0.78% | 210.0 µA | 375 ps | pass |
| ff_wcs | 0.85, 0.10, 0.01% | 218.1 µA | 203 ps | pass |

### Detector (benches/pfd.sp)

The detector drives the pump and filter through refbuf inputs, at offsets of -1, 0 and +1 ps.

| corner | shorter pulse at ±1 ps | net pulse per ps of offset | both on at zero offset | result |
|---|---|---|---|---|
| tt | 306 ps | 1.015 | 274 ps | pass |
| ss_hot | 419 ps | 1.040 | 375 ps | pass |
| ff_cold | 227 ps | 1.030 | 204 ps | pass |
| ss_cold_wcs | 368 ps | 1.005 | 331 ps | pass |
| ss_cold_bcs | 368 ps | 1.005 | 331 ps | pass |
| ff_hot_low | 302 ps | 1.025 | 269 ps | pass |
| ff_hot_low_wcs | 302 ps | 1.020 | 269 ps | pass |
| ss_bcs | 419 ps | 1.040 | 375 ps | pass |
| ff_wcs | 227 ps | 1.025 | 204 ps | pass |

Both tables are of the pump of commit 8efecc6, with the down driver's turn-off device at 5.6 µm (note on the static phase error over many seeds), run with `benches/run.sh benches/cp.sp CORNER` and `benches/run.sh benches/pfd.sp CORNER`, schematic. The detector's latches and the pump's drivers hold no passives, so pairs of crossings with the same devices, supply and temperature give the same detector figures, and the pump's currents differ only through the bias block's resistor.

## Observations

- The oscillator misses band_low at ss_cold_bcs (6.271 GHz) and ss_bcs (6.252 GHz), and band_high at ff_hot_low_wcs (6.547 GHz). Slow devices and bcs passives both raise the tank frequency, and fast devices and wcs passives both lower it. The locked corners pair them so that they partly cancel, and these crossings do not. With the same passives, supply and temperature, ss_bcs puts band 15 at 0.3 V at 6.252 GHz and ff_hot_low at 6.159 GHz.
- The two ends miss on opposite sides, so shifting the bands cannot mend both. A mend must widen the range by at least 31 MHz at the bottom (ss_cold_bcs) and 13 MHz at the top (ff_hot_low_wcs). The settled oscillator in the loop runs about 3 MHz below this bench, which adds to the top. ff_wcs holds band_high with 6.567 GHz, 7 MHz above the row. The misses are listed here and not mended. Neither end can be kept as a row, because a row's `at` does not change the passive corner (see Keeping the case).
- Icp·R1 stays between 1.714 and 1.911 V against 1.813 V at tt, inside ±10% everywhere. The tail current follows vdd over the rppd reference and runs from 1.664 mA (ss_hot) to 2.415 mA (ff_cold), where ±10% of tt allows 1.80 to 2.20 mA. It misses low at every case with wcs passives at 1.14 V and high at ff_cold (bcs passives at 1.26 V), and it holds where the supply and the resistor corner cancel. The crossings stay inside the spread of the locked corners, which miss the tail-current bound of finding 1 as well.
- The largest device stress at the fast crossings is 1.288 V (\|Vgd\| of the bank's bit 3 switch in band 15 at vctrl 0.96 V, ff_wcs), a little above ff_cold's 1.284 V and under the 1.32 V bound. The slow crossings stay at 1.196 V or below.
- The filter's preset missed the 1 µs budget at ss_cold_wcs and ss_cold_bcs on the first pass. With vmid taken from the bias block instead of a 1 kohm stand-in, it missed at tt, ss_hot and ff_wcs too. The zero node now has its own preset switch, and the worst case is 819 ns (ss_cold_wcs). The note on the filter preset has the attempts.
- At ss_cold_wcs the clock devices of cmldiv_a reach 1.336 V \|Vgs\| and the outbuf pair 1.318 V, just under the bound. The benches apply 0.52 V single-ended, the largest tank swing, which was seen at ff_cold. The 1.32 V bound applies at the fast corner, where the crossings stay at 1.17 V or below. The oscillator bench gives 0.52 to 0.73 V of differential amplitude at ss_cold_wcs, well below ff_cold's 0.84 to 1.00 V, so the divider and buffer benches overstate the swing there. In the oscillator test circuit at ss_cold_wcs the first divider's devices reach 1.115 V and the buffer's 1.107 V.
- At the hot crossings with bcs passives the first divider's swing falls to 217 mV (ss_bcs) and 234 mV (ff_hot_low), and the second divider still divides behind it with 335 mV. With the range sweep at 0.2 V of input (benches/cmldiv_a.sp with the sweep amplitude changed), the first divider divides from 5.4 to 8.5 GHz at ss_bcs, 4.9 to 8.5 GHz at ff_hot_low and 4.9 to 7.5 GHz at ss_hot.
- The pump's up and down currents stay within 0.85% of each other at every case, against 2%, and the detector keeps both pulses at 1 ps of offset, 227 ps at the shortest (ff_cold and ff_wcs), with a net pulse that follows the offset at 1.005 to 1.040 ps/ps. Both switches are on together for 204 to 375 ps, the longest at the slow hot cases, against 0.6 ns.
- The TSPC release latency (a release just after a clock edge) lies between 636 and 693 ps at every corner, tt included, which is longer than one 1.6 GHz period.
- refbuf and tspc2 contain no passives, so ss_cold_wcs and ss_cold_bcs give the same figures.

## Not run

- The command benches other than vco_bench.sh (model, phase_noise, pfd_cp and loop) at the crossings. The amplitude and local gain over the lock points, the phase noise and the loop rows there are unknown.
- The detector's static error and its spread over mismatch at the crossings (pfd_cp bench). The locked corners' figures are in the note on the static phase error over many seeds.
- Mismatch samples at the crossings.
- The loop bench after the filter change.

## Keeping the case

A row's `at` varies temperature, supply and deck parameters at each locked corner, but not the passive corner. A row with `at = {temp = [-40, 125], vdd = [1.14, 1.26]}` reaches ss_cold_wcs from ss_hot and ff_hot_low from ff_cold. The filter bench would carry such a row on preset_settle_ns (at most 1000). With the bench and that row added to a local copy of the sign-off configuration, `signoff sim signoff/gamlock.toml lpf --corner ss_hot --at temp=-40` ran the deck and reported the miss of the filter with one 12 um switch (1306.8 ns at 1.14 V). With the zero-node switch the same row is met at tt, ss_hot and ff_cold, each at the four combinations, with 819.0 ns at worst (ss_hot, -40 °C, 1.14 V).
