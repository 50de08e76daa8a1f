# Extracted varactor device count

Magic extracts every gate finger of the varactor as its own device, so the bank's netlist holds 136 sg13_lv_pmos (128 fingers and 8 shorted dummies) where the schematic holds two devices with m=16. The 14 varactors of the shifter would hold 1,904 PSP devices instead of 28, and a transient bench pays for each of them at every time step. The first cut, with 448 varactor devices, already took 424 CPU minutes in one CI run.

The fingers of one gate share all four nets and one size, so they are exactly parallel. `scripts/merge_fingers.py` drops the shorted dummies and writes each group of parallel fingers as one device with `m`, with Magic's capacitors unchanged. On the `varactor` bench the merged bank is within 0.3 % in C and 3 % in Q of the flat netlist at tt and ss_hot, and ngspice runs it in 0.19 s against 1.75 s for the flat netlist and 0.27 s for the schematic. The merged netlist holds all of Magic's capacitance and matches the schematic, so it can stand as the project's own extraction. The merged fingers share one mismatch draw, as the schematic's units already do.
