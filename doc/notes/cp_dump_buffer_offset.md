# Static error spread under mismatch

## Symptom

The first two mismatch samples of the pfd_cp bench at tt gave static errors of -17.7 and +20.1 ps at vmid, against -2.7 ps without mismatch (signoff sim with two samples, schematic). The worst of the three control voltages was 25.7 ps, close to the 30 ps row, and the design target is 17 ps in every sample.

## First suspect, the dump buffer

Between pulses each pump source is steered to the dump node, which the dump buffer holds at vctrl. Every pulse moves the source nodes from the dump to vctrl and back, so an offset between the two carries charge into the filter at every cycle. In the two samples the dump node sat +9.0 and -15.9 mV from vctrl (-0.1 mV without mismatch), and the static error followed at about -1.5 ps per mV.

The offset is mostly not the buffer's own. The buffer must absorb the difference between the up and down currents while both sit on the dump, and with 5.6 uA tails its gm was low. We enlarged the input pairs (8 um by 1 um in two fingers) and the loads (PMOS 8 um by 2 um, NMOS 4 um by 4 um), which changed the offsets by less than 2 mV, and then raised both tails to 22 uA.

| sample (tt) | dump offset, first cut | dump offset, 22 uA tails | static error at vmid, first cut | static error at vmid, 22 uA tails |
|---|---|---|---|---|
| no mismatch | -0.1 mV | -0.7 mV | -2.7 ps | -2.7 ps |
| 1 | +9.0 mV | +4.2 mV | -17.7 ps | -15.9 ps |
| 2 | -15.9 mV | -8.4 mV | +20.1 ps | +18.5 ps |

The offset halved, but the static error moved by less than 2 ps. The buffer change is kept because it costs 33 uA and holds the source nodes closer to vctrl. Its input gates add about 0.1 pF to vctrl beside C2.

## Cause

The spread comes from the switch timing. At vmid in sample 2 the down switch closed 5.2 ps earlier and opened 10.8 ps later, relative to the up switch, than without mismatch (gate crossings at the pump switches, with the 22 uA tails). Both lengthen the down pulse, which the loop must answer with a later feedback edge. The flip-flops' reset-to-Q_N path drives the up switch through an inverter and a NAND and the down switch through a NOR, all minimum kit cells, and their threshold mismatch (about 14 mV for the cells' 0.64 um by 0.13 um NMOS) moves the end of each pulse by several picoseconds. The pump current mismatch adds a few picoseconds more through the 350 ps both-on time.

## Next steps

- The detector's output stages (the inverters in pfd and the NAND and NOR drivers in cp) could take larger kit cells, whose timing spread is smaller.
- The flip-flops could take sg13g2_dfrbp_2, although only its output stage is larger.
