# Filter bench operating point

The filter bench (benches/lpf.sp) measures the impedance of the loop filter at vctrl with an ac analysis, the preset settling with a transient, and the off-switch leakage with two operating points. The preset_settle row runs it at every corner, at -40 and 125 °C and at 1.14 and 1.26 V, so twelve points in all.

## Symptom

At ss_hot and -40 °C, at both supplies, the operating point of the ac analysis failed dynamic gmin stepping, true gmin stepping and source stepping, and only ngspice's transient fallback converged. signoff notes such a run as one whose node may float or be unsettled. The other ten points converged by dynamic gmin stepping.

## Cause

The preset pulse starts low, so both preset switches are open in the ac analysis. vctrl and the zero node then connect only to C1, C2, the varactor capacitance, R1 between them, the probe current source (0 A at DC) and the drains of the open switches. Their only DC path is the leakage of the off switches to vmid, about 1.5 pA at slow devices and -40 °C (leak_low_na), and the .ic line sets the start of the transient only. The fallback left vctrl at 0.05 V at ss_hot, -40 °C and 1.14 V. At tt and -40 °C gmin stepping still converged, with vctrl at 0.81 V where the leakage currents balance.

The filter itself is not at fault. In the loop the pump and the loop set vctrl, and the filter nodes hold their charge between pump pulses by design, so the change belongs in the bench.

## Fix

We added rdc, 1 Gohm from vctrl to vmid, to the bench. It gives vctrl a DC path, and the zero node one through R1. All twelve points now converge by dynamic gmin stepping, with vctrl at 0.571 V in the ac analysis at ss_hot, -40 °C and 1.14 V. Against the capacitive 0.6 Mohm of the filter at 10 kHz, a parallel 1 Gohm changes |Z| only in second order. In the transient it carries at most 0.33 nA while vctrl is away from vmid, which is small against the switch currents.

## Results

`signoff sim signoff/gamlock.toml lpf --corner CORNER`, four points at each corner, before and after the change. The preset settling is the slowest of the four points.

| corner | fallback runs, before | fallback runs, after | preset_settle_ns, before | preset_settle_ns, after | largest change of any figure |
|---|---|---|---|---|---|
| tt | 0 | 0 | 645.04 | 645.04 | 0.008 % (pole_mhz) |
| ss_hot | 2 | 0 | 818.98 | 818.98 | 0.005 % (zero_mhz) |
| ff_cold | 0 | 0 | 521.69 | 521.69 | 0.007 % (ph_peak) |

The preset settling, the vmid dip and the leakage are unchanged in every printed digit, and only the ac figures moved.
