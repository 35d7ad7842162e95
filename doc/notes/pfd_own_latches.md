# Detector of own latches and drivers

## Symptom

Over 30 mismatch seeds the pfd_cp bench gave a static phase error of 13.98 ps mean and 8.71 ps sigma at tt (mean + 3 sigma 40.1 ps, worst 35.2 ps), and 19.18 ps mean and 10.77 ps sigma at ss_hot (51.5 ps, worst 43.6 ps), against the row's 30 ps and a design target of 20 ps for mean + 3 sigma (note on the static phase error over many seeds, runs of commit 3cc2083, schematic with the extracted bank). One sample in 30 missed the row at tt and six did at ss_hot.

## Cause

We measured every stage of the up and down paths over 30 seeds, with both detector inputs driven through refbuf and vctrl held at vmid (schematic, crossing times at half the supply):

| stage | tt mean / sigma | ss_hot mean / sigma |
|---|---|---|
| reference to Q_N of the up flip-flop | 154.6 / 3.61 ps | 215.4 / 5.14 ps |
| feedback to Q_N of the down flip-flop | 174.3 / 3.18 ps | 243.4 / 4.60 ps |
| difference of the two | -19.7 / 4.41 ps | -28.0 / 6.31 ps |
| each kit gate between a flip-flop and a switch | 41 to 75 / 0.8 to 1.7 ps | 58 to 105 / 1.1 to 2.4 ps |
| reset to Q_N, difference of the two flip-flops | -17.9 / 6.35 ps | -25.4 / 9.13 ps |
| up pulse less down pulse at the switch gates | 9.9 / 8.53 ps | 14.4 / 12.11 ps |
| both switches on | 348 / 7.8 ps | 491 / 11.2 ps |

The flip-flops carry the spread, both from the clock and from reset, because their internal devices are 0.42 to 1.12 um by 0.13 um. The kit gates after them add little. The switches were turned off through each flip-flop's own reset, so that path's 6 to 9 ps of spread reached the pulse widths directly.

## Fix

- Each side of the detector is a latch of the project's own: a precharged node and an evaluate stack that the clock edge discharges in one stage, with 8 um by 0.2 um devices. A weak keeper holds the output high while the clock is low.
- Both latches set raise a common node through one complex gate and a buffer of its own. That node turns both switches off through one NOR2 each (and an inverter after the up side's NOR2), and only then clears the latches, so the latches' reset spread stays out of the pulses. The node also carries pump_en, so the drivers need two inputs.
- Every driver device is at least ten times the W·L of the kit cells' devices and 0.2 um long.
- Each dump switch opens one stage after its output switch closes and closes one stage before it opens.
- The dump buffer runs at 67 instead of 22 uA a tail, with input pairs of 32 um by 1 um.
- The replica branch is the output branch's size instead of a quarter of it.

## Attempts

Each attempt was judged by the net charge into vctrl held at 0.3 V, vmid and vdd - 0.3 V over one reference cycle at zero offset (the same deck as above, without mismatch), and then on the pfd_cp bench.

1. NOR3 drivers with pump_en as their third input. The three stacked PMOS devices gave the down gate a 100 ps rise, and the up side lagged the down side by 42 to 56 ps at both edges. The net charge was +7.3 fC at vmid at tt, which is about 35 ps of static error.
2. NOR2 drivers and a transmission gate in the down path to match the up side's inverter. The gate's RC slowed the down edge, so the down switch conducted late in its rise, and the charge grew to 17 to 22 fC. Sizing the up side's NOR2 and inverter instead brought it to -0.9, -2.0 and -0.4 fC at vmid at tt, ss_hot and ff_cold.
3. Dump gates driven by an inverter from each output gate. The source had no path for a stage at the end of each pulse, and the net charge moved by 4.5 to 10 fC between 0.3 V and vdd - 0.3 V. Dump gates that close before the output switch opens brought the difference under 1.6 fC.
4. A faster common node, which cut the both-on time from 295 to 88 ps at tt. The charge at 0.3 V moved by 3 to 4 fC against vmid again, because the down source's node has not settled after the hand-over from the dump when the pulse ends. The common node stays at about 280 ps of both-on time at tt.
5. The dump buffer at three times the current, with larger pairs. The pairs' own offset at vmid fell to 0.69 mV of sigma (1.01 mV at vdd - 0.3 V, where only the NMOS pair works). In use both sources rest on the dump and the buffer absorbs their difference, so the dump node's offset from vctrl is larger: its sigma fell from 9.7 to 2.4 mV at tt (30 seeds).
6. The replica at the output's size. The sigma of the up and down current difference at vmid fell from 2.3 to 1.7 uA at tt (30 seeds, DC). With attempts 5 and 6 the charge's sigma fell from 1.87 to 1.53 fC (30 seeds at tt, the deck above).
