# Detector input edges set the static phase error

## Symptom

Without mismatch, the static detector and pump bench (benches/pfd_static.sp) put zero net charge at +2.9 ps at tt, while the transistor loop locked with a mean error of -14.2 ps (loop bench, tt, schematic). The budget for the static phase error assumes that the bench shows what the loop does.

## Cause

The static bench drove both detector inputs with identical ideal edges (30 ps through 200 ohm). In the loop the reference reaches the detector from refbuf and the feedback from the last TSPC stage, each with its wire, its logic buffer and the detector's clock pin as load. At tt the feedback edge took 60 ps from 20% to 80% of vdd and the reference edge 27 ps. The slower clock edge delays the down flip-flop, so the feedback must arrive early for zero net charge.

We rebuilt the bench with the real paths (benches/pfd_cp_bench.sh) and then put back one ideal part at a time, all at vmid, tt, schematic, before any change to the blocks:

| bench | zero net charge |
|---|---|
| refbuf and tspc2 with their loads, pump fed by the bias block, varactors on vctrl | -13.5 ps |
| the same with an ideal 50 uA for the pump | -13.7 ps |
| the same with 0.3 pF in place of the varactor network | -13.5 ps |
| the same with ideal 30 ps edges at both detector inputs | +5.0 ps |
| all three ideal parts together | +4.7 ps |

The edges account for the whole difference. With the blocks as the loop ran them, the real-path bench agrees with the loop within 1 ps at every corner (bench figure taken at the loop's lock vctrl):

| corner | loop mean error in lock | pfd_cp bench, no mismatch |
|---|---|---|
| tt | -14.2 ps | -13.5 ps |
| ss_hot | -16.4 ps | -15.6 ps |
| ff_cold | -10.4 ps | -10.0 ps |

## Fix

- The pfd_cp bench keeps the real paths, so its figure without mismatch can stand for the loop.
- The TSPC output inverter now has refbuf's output size (6 um PMOS in two fingers, 3 um NMOS). The feedback edge at the detector is 42 ps against 27 ps for the reference, and the static error at vmid moved from -14.5 ps to -3.7 ps (tt, schematic, with the single-gate reset path of the detector in both runs). With the later pump changes the bench gives -2.7 ps. The stage's clock-to-output delay grew from 95 and 166 ps to 105 and 182 ps (benches/tspc2.sp, tt), and it still divides 1.6 GHz.

The old static bench is kept for quick detector and pump changes, but its figure is not the loop's.
