# Both-on pulse over budget at ss_hot

## Symptom

Both pump switches were on for 607 ps at ss_hot (benches/pfd.sp, schematic), against the 0.6 ns that the static phase error budget allows for the reset pulse. At tt the pulse was 429 ps.

## Cause

The reset path ran through five gate stages before the flip-flops' RESET_B: the kit AND gate (a NAND and an inverter), a kit buffer added as a reset delay, and the NOR with pfd_rst. The buffer was there to keep both switches fully on before reset, but the flip-flop's own reset-to-output time (0.24 ns at tt, up to 0.5 ns at the slow corner) already does that.

## Fix

The AND, the buffer and the NOR are replaced by one sg13g2_a21oi_1, which gives RESET_B = not((Q_up and Q_dn) or pfd_rst) in a single stage.

| corner | both-on before | both-on after |
|---|---|---|
| tt | 428 ps | 350 ps |
| ss_hot | 608 ps | 496 ps |

The figures are the both-on time at the pump switch gates at vmid from benches/pfd_cp_bench.sh (schematic), with the real reference and feedback paths. No dead zone appeared. In every staircase of that bench the net charge per cycle changes linearly with the offset, in equal steps through zero.
