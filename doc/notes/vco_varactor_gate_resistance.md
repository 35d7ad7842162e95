# Varactor Q limited by the RF gate resistance

## Symptom

The first varactor trial, one sg13_lv_nmos of 40 um by 0.2 um in 40 fingers with rfmode=1, AC-coupled through cap_cmim, showed a Q of 5 to 8 at 6.4 GHz from an .ac of the gate node (tt, schematic). The same device with rfmode=0 showed a Q above 150. At that Q the varactors alone would have pulled the tank Q well below the coil's 10.

## Cause

The rfmode=1 model adds a gate resistance with a fixed offset of 40 ohm per instance (rgo in the kit's parameter file), which does not fall with the finger count. With about 100 fF behind it, that offset alone limits Q to about 6 at 6.4 GHz.

## Fix

Each varactor group is built as several small devices in parallel (2 um by 0.25 um, 2 fingers, m=5), so the offset is divided by the multiplier. A 20-device trial gave a Q of 20 to 35 over the control range with the rppd bias resistor in place. The bias resistors were also sized against their own loss: 20 kohm keeps their share of the tank loss near 2%.
