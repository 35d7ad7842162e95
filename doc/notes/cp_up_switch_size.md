# Up switches too wide for the static phase error at ss_hot

## Symptom

With 8 um PMOS steering switches, zero net charge at ss_hot needed a static phase offset of 14.3 ps at vmid and 17.2 ps at vdd - 0.3 V (benches/pfd_static.sp, ss_hot, schematic). These are systematic figures without mismatch, and the design target of 17 ps must also cover mismatch (2% of a 0.6 ns both-on pulse is 12 ps).

## Cause

At the slow corner the both-on pulse is 0.59 ns, and near vdd - 0.3 V the PMOS switches run with a large overdrive. Their channel charge and the drain capacitance they add on the up source node are exchanged with vctrl at every pulse. The error grew with vctrl, which points at the PMOS side. We did not separate injection from charge sharing, but halving the PMOS switches removed about 1.8 fC per cycle.

## Fix

The PMOS output and dump switches were halved to 4 um in 4 fingers, and the replica's PMOS switch to 1 um, so the replica still matches. We tried halving the NMOS switches as well, but that cost 7% of the pump current at ss_hot for no gain in static error, so they stay at 4 um.

| PMOS switch | static error at vmid, ss_hot | static error at vdd - 0.3 V, ss_hot | up/down mismatch at vdd - 0.3 V, ss_hot |
|---|---|---|---|
| 8 um | 14.3 ps | 17.2 ps | 0.14% |
| 4 um | 8.6 ps | 8.2 ps | -0.41% |

The static errors are from benches/pfd_static.sp at ss_hot, and the mismatch figures from benches/cp.sp at ss_hot. All are schematic.
