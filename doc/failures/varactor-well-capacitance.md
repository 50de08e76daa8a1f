# Varactor well capacitance

The varactor schematic carries the n-well to substrate capacitance as an ideal capacitor (`cwell`, 15 fF from `ctl` to ground). LVS refuses ideal elements, so the drawn varactor was matched against a copy of the schematic without it. Magic does not extract the n-well junction either, so the extracted netlist loads `ctl` with only 1.2 fF of wiring to the substrate.

The differential figures do not depend on this capacitance, because the well is a virtual ground for the line. It loads the driver, whose edge budget counts it. Now that the drawn varactor replaces the schematic, `cwell` has left `cells/varactor.spice`, and the junction of the drawn well (190 um², 61 um of perimeter for the bank) is carried as a load on the control in the driver bench. The kit has no model of a plain n-well against the substrate, so its isolated-well diode (`ddnwpsub`) is sized to the drawn well and stands in. It adds 8 ps at tt and 13 ps at ss_hot to the control edge. The section netlist carries the same two diodes on its control, so the shifter benches see it too.
