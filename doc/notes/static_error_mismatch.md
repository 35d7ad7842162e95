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

The spread comes from the timing of the switch edges. At vmid in sample 2 the down switch closed 5.2 ps earlier and opened 10.8 ps later, relative to the up switch, than without mismatch (gate crossings at the pump switches, after attempt 2). Both lengthen the down pulse, which the loop must answer with a later feedback edge. The reference-to-switch paths are about 250 ps long and the reset-to-switch paths about 600 ps, all in 0.13 um kit cells.

The kit's threshold and mobility mismatch shrink with area (3.9 and 2.2 mV·um for NMOS and PMOS threshold, 0.5 and 0.33 %·um for mobility, over the square root of W·L), and only the 2 nm length and 4 nm width spreads do not. In the kit cells' 0.42 to 1.12 um by 0.13 um devices the threshold spread is 10 to 17 mV, and it carries most of each stage's delay spread. The _2 cells of attempt 3 are wider but keep the 0.13 um length and the flip-flops' small internal devices, so they gave a few samples less spread and others more. The pump current mismatch adds a few picoseconds more through the 350 ps both-on time.

A later run over 30 seeds measured each stage's delay (note on the static phase error over many seeds, and note on the detector of own latches). The flip-flops carried the spread: about 3.5 ps of sigma from clock to Q_N and about 4.5 ps from reset to Q_N at tt, against 1 to 1.7 ps for each kit gate after them.

## Fix

The detector was rebuilt of the project's own latches and drivers, with both switches turned off from one node (note on the detector of own latches).
