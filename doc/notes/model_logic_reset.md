# Verilated logic started without its reset

## Symptom

A logiccheck case that checks tail_bypass over the whole run failed at time zero, with tail_bypass low in OFF and every other output at zero (band 0, icp_trim 0, pfd_rst low). The Icarus benches showed the reset values there.

## Cause

Verilator starts every flop at zero, the reset synchroniser's output too. The model held rst_n low from the start, so no falling edge ever reached the synchroniser, its output never fell, and the flops kept their zeros until the first clk_logic edges after the reset release. Until then vco_en and pump_en were low too, so the zeros could move no figure of the loop.

## Fix

The model's logic wrapper now raises rst_n for two clock edges and then drops it before the run starts, so the asynchronous reset reaches every flop and the first trace entry holds the reset values (tail_bypass high, pfd_rst high, band 8, icp_trim 3).
