#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

root = Path(__file__).resolve().parents[2]
table = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build/tank_sweep/table.txt"
output = Path(sys.argv[2]) if len(sys.argv) > 2 else root / "doc/tank_sweep.png"

lines = table.read_text().split("\n")
names = lines[0].split()
rows = [dict(zip(names, map(float, line.split()))) for line in lines[1:] if line.strip()]
if not rows:
    sys.exit(f"{table}: no rows")
capacitance = [row["c_pf"] for row in rows]

# PANELS
figure, (top, bottom) = plt.subplots(2, 1, figsize=(4.5, 4.8), sharex=True, dpi=100)
top.plot(capacitance, [row["pn_dbc"] for row in rows], "o-", color="tab:blue")
top.axhline(-111, color="tab:blue", linestyle=":", linewidth=1)
top.set_ylabel("Leeson PN at 1 MHz (dBc/Hz)", color="tab:blue", fontsize=8)
range_axis = top.twinx()
range_axis.plot(capacitance, [row["ftr_pct"] for row in rows], "s-", color="tab:red")
range_axis.axhline(100 * (6.90 - 5.95) / 6.4, color="tab:red", linestyle=":", linewidth=1)
range_axis.set_ylabel("tuning range (%)", color="tab:red", fontsize=8)

bottom.plot(capacitance, [row["fom_t"] for row in rows], "o-", color="black", label="FoM_T")
bottom.plot(capacitance, [row["fom"] for row in rows], "^--", color="gray", label="FoM")
choice = root / "build/tank_sweep/choice.txt"
if choice.exists():
    chosen = dict(line.split(" = ") for line in choice.read_text().split("\n") if " = " in line)
    if "chosen_c_pf" in chosen:
        bottom.axvline(float(chosen["chosen_c_pf"]), color="tab:green", linewidth=1, label="chosen")
bottom.set_xlabel("tank capacitance, differential (pF)", fontsize=8)
bottom.set_ylabel("dBc/Hz", fontsize=8)
bottom.legend(fontsize=7)

for axis in (top, range_axis, bottom):
    axis.tick_params(labelsize=7)
top.set_title("Tank sweep at 6.4 GHz, tt, schematic", fontsize=9)
figure.tight_layout()
figure.savefig(output)
