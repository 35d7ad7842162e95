# Static phase error under mismatch at tt

## Symptom

Without mismatch the pfd_cp bench gives a static error of 2.7 to 4.3 ps at tt over the three control voltages. With mismatch the spread is far wider. In a run of five samples at tt (signoff sim with ten samples, stopped after five, schematic) the worst error over the three control voltages was:

| sample | static error (worst of 0.3 V, vmid, 0.9 V) | spur | pump mismatch at vmid (1.5 ns pulse, output held) |
|---|---|---|---|
| 1 | 15.7 ps | -70.9 dBc | +0.1% |
| 2 | 24.3 ps | -79.7 dBc | -3.0% |
| 3 | 34.4 ps | -69.1 dBc | -3.9% |
| 4 | 16.1 ps | -65.0 dBc | -0.1% |
| 5 | 27.6 ps | -62.6 dBc | +1.0% |

Sample 3 misses the 30 ps row. At ss_hot, sample 2 of a two-sample run gives 36.1 ps (18.4 ps in sample 1, 4.5 ps without mismatch). The spur holds in every sample, at -62.6 dBc or lower.

## Attempts

1. Dump buffer devices. In the first two samples the dump node sat +9.0 and -15.9 mV from vctrl (-0.1 mV without mismatch), and the static error followed at about -1.5 ps per mV, because every pulse moves the source nodes between the dump and vctrl. We enlarged the buffer's input pairs (8 um by 1 um in two fingers) and loads (PMOS 8 um by 2 um, NMOS 4 um by 4 um). The offsets changed by less than 2 mV, since they come mostly from the up and down current difference that the buffer absorbs while both sources sit on the dump.
2. Dump buffer gm. Both tails went from 5.6 to 22 uA. The offsets halved (+4.2 and -8.4 mV), but the static error at vmid moved only from -17.7 to -15.9 ps and from +20.1 to +18.5 ps. Attempts 1 and 2 are kept, since they hold the source nodes closer to vctrl for 33 uA.
3. Larger kit cells in the switch timing path: sg13g2_dfrbp_2 for the phase flops, sg13g2_inv_2 for the up drive inverters, and the _2 NAND and NOR cells for the pump's switch drivers. The worst error of sample 3 went from 34.4 to 27.7 ps, but that of sample 5 from 27.6 to 42.6 ps, and the both-on time at vmid spread from 350 ps to 360 and 395 ps. This change was not kept.

## Cause

The spread comes from the timing of the switch edges. At vmid in sample 2 the down switch closed 5.2 ps earlier and opened 10.8 ps later, relative to the up switch, than without mismatch (gate crossings at the pump switches, after attempt 2). Both lengthen the down pulse, which the loop must answer with a later feedback edge. The reference-to-switch paths are about 250 ps long and the reset-to-switch paths about 600 ps, all in 0.13 um kit cells. The kit's mismatch model gives every device a length spread of 2 nm and a width spread of 4 nm that do not shrink with area, so a few percent of delay spread per path remains whatever the cell's drive strength, which is why attempt 3 moved the samples both ways. The pump current mismatch adds a few picoseconds more through the 350 ps both-on time.

## Next steps

- Fewer stages between the flip-flops and the switches, and a turn-off that reaches both switches from one node, so that less of each path can differ.
- Longer-channel devices in the detector's output stages, which the kit cells cannot give.
