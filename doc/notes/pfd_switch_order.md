# PFD outputs opened the up dump switch too early

## Symptom

The first cut took up and upb straight from the flip-flop's Q and Q_N. At tt with vctrl at vmid, the pump put 6.2 fC per cycle into the filter at zero ref-to-fb offset, and zero net charge needed a static phase offset of -32 ps (benches/pfd_static.sp, tt, schematic). The row is 30 ps, and the design target is 17 ps.

## Cause

The flip-flop's Q_N switches one inverter ahead of Q. The pump opens the up dump switch on upb (Q_N) and closes the up output switch on up (Q), so for about 25 ps the up source had no path. It charged its own drain node during that gap, and the node then emptied into vctrl when the output switch closed. This added about one gap's worth of up current to every pulse.

## Fix

Each output switch must close before its dump switch opens, while the opposite order at the end of a pulse is harmless because the stray charge then goes to the dump. The detector now drives up and upb through kit inverters from Q_N and Q, which gives the up side that order. The down side gets it from the flip-flop itself, with dnb taken from Q_N and dn from Q.

| vctrl | static error before | static error after |
|---|---|---|
| vmid | -32 ps | 5.1 ps |

Both figures are from benches/pfd_static.sp at tt (schematic).
