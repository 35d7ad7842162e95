# Replica branch did not track the output branch

## Symptom

In the first DC run of the pump (code 3, tt, schematic), the up current was 2.0% below the down current at vmid and 2.3% below at 0.9 V, although the replica node sat within 7 mV of vctrl. The budget is 2% over 0.3 V to vdd - 0.3 V.

## Cause

The replica branch is a quarter of the output branch. Its switches were single fingers of 0.5 and 1 um, while the output switches used 2 um fingers, so narrow-width effects gave the two branches different switch drops at the same current density. The trim bits were series switches in both branches, with fingers of different widths again.

## Fix

- Every replica device now has a quarter of the fingers of its output device, at the same finger width.
- The trim bits switch the gates of the mirror fingers (output and replica together), so no trim switch sits in the current path.
- The steering switches were widened to 8 fingers (NMOS 4 um, PMOS 8 um) to keep the down source out of triode near 0.3 V. The PMOS switches were later halved to cut the static phase error at ss_hot, as described in the note on the up switch size.

After this change the mismatch was 0.76%, 0.11% and -0.07% at 0.3 V, vmid and 0.9 V (benches/cp.sp, tt, schematic).
