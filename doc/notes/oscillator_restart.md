# Oscillator restart after standby

The oscillator's tail gate sits behind a 300 kohm, 9.6 pF filter, whose time constant with the tail gate is about 3.5 us. A switch across the resistor (xbypass, 16 um) lets the filter charge from the mirror diode within the 0.3 us restart. The logic now drives that switch from a flopped output, tail_bypass, through a kit buffer (sg13g2_buf_1, 24 fF of gate and 20 fF of wire). tail_bypass is high in OFF, STARTUP, STANDBY and RESTART and low from SEARCH on at a cold start and from ARM on after standby.

| port | block | function |
|---|---|---|
| tail_bypass | pll, after vco_en | closes the filter's bypass, high through standby and the 30 logic cycles of RESTART |
| tail_bypass | vco, after en | gate of xbypass |

In standby en is low and tail_bypass high, so xoff pulls the mirror side to ground and the bypass empties the filter through it. Every restart then starts from an empty filter, whatever the standby's length. After 0.25 us of standby the filter holds 2.6 uV at tt, 1.3 uV at ss_hot and 5.4 uV at ff_cold.

## The one-shot it replaces

The bypass used to be closed by an RC one-shot from vco_en (200 kohm, 2 pF and an inverter), which opened it about 0.22 us after vco_en rose. The design review (findings 20 and 25) showed that after a 0.25 us standby at ff_cold the delayed enable fell only to 0.59 V. The bypass then never closed, the tail carried 1.40 mA at release against 1.98 mA, and it recovered with a 2.9 us time constant, +34 MHz at release with -58 MHz/mA of pushing. The one-shot's devices are gone.

## Restart runs

The model bench runs the restart in the oscillator test circuit at the lock point (`restart_rows` in `benches/lib/blocks.sh`). vco_en and tail_bypass come from 50 ps source edges behind 200 ohm through the buffers and wires of pll.sp, and vco_en also enables the first divider and the output buffer, as on the chip. tail_bypass falls 0.3 us after vco_en and the run ends 20 ns later.

- Long standby (100 us): the run starts from the standby operating point.
- Short standby (0.25 us): a first deck runs the oscillator from its kick for 3 ns and then 0.25 us of standby with steps up to 200 ps, and prints the tail filter's two nodes. The restart deck then starts from the standby operating point with those nodes set by .ic.

`pllmeasure restart-offsets` takes the frequency of each 5 ns window after vco_en from both edges of the tank's zero crossings. The settled frequency is that of the 50 ns before tail_bypass falls, and drift is the change across that stretch. Rows start at the first window both of whose halves swing at least half the settled amplitude. The oscillator table's run at the same point and step reads about 2 to 2.4 MHz above the settled frequency, since vctrl and the varactor gates still drift at the end of its 3 ns, so the table is not used as the reference.

Figures from the model bench at each corner on the design of 6f3fb15 (schematic with the extracted bank), offset against the settled frequency:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock point (band, vctrl) | 6, 0.577 V | 3, 0.530 V | 9, 0.623 V |
| first row after vco_en | 47.5 ns, +3.5 MHz | 72.5 ns, -38.8 MHz | 32.5 ns, +23.2 MHz |
| offset at 97.5 ns | +556 kHz | -3.86 MHz | +67 kHz |
| offset at 147.5 ns | +37 kHz | -831 kHz | +10 kHz |
| offset at 197.5 ns | 0 kHz | -195 kHz | 0 kHz |
| last window before the bypass opens (292.5 ns) | 0 kHz | +15 kHz | -3 kHz |
| release, 302.5 to 312.5 ns | +234 to +255 kHz | -81 to -108 kHz | +1.14 to +1.25 MHz |
| drift over the settled stretch | 2.0 kHz | 22 kHz | 4.3 kHz |
| settled frequency less the table's run | -2.37 MHz | -2.44 MHz | -1.99 MHz |
| largest difference, short less long, from 0.2 us on | 9 kHz | 6 kHz | 13 kHz |

The offsets of single windows scatter by about 7 kHz once settled. The short and long runs agree within that from 0.2 us on and within 53 kHz after their first rows, so the restart no longer depends on the standby's length.

The step at release is the charge that xbypass leaves on the filter capacitor as it opens. It decays with the filter's 3.5 us time constant, so it is still there through the relock. Its sign follows the pushing (+14 MHz/mA at ss_hot, -57 MHz/mA at ff_cold), and it is largest at ff_cold. At ss_hot the tail settles more slowly, and the frequency still rises by 22 kHz across the settled stretch. The rows at ss_hot can therefore read up to a few tens of kHz low.

## Start and run cost

No kick starts the oscillator in the restart decks. It grows from the simulator's residue once the tail current allows. In a hand run at tt with a seeded current source of the tank's thermal noise level, the swing reached half its settled value about 10 ns earlier, and no row from 0.1 us on moved by more than 40 kHz.

The restart runs take 3.1 ps steps, as the oscillator table does. CPU seconds of each run:

| run | tt | ss_hot | ff_cold |
|---|---|---|---|
| long standby, 320 ns | 180.6 | 158.5 | 177.5 |
| short standby, oscillator and standby | 5.8 | 9.8 | 5.5 |
| short standby, 320 ns | 169.6 | 157.9 | 178.6 |

A single run of the short standby at 3.1 ps steps took 301 s (hand run at tt, band 8 at 0.6 V) and gave the same rows as the two decks within 5.2 kHz from 0.1 us on. With the first divider held on through standby it runs free, rings the tank at about 0.2 mV and held the standby stretch near 12 to 25 ps steps (36 to 71 s), so the test circuit now takes its divider and buffer enable as a port of its own (load_en).
