# Varactor wiring capacitance

The first drawing of the ladder-node unit (16 fingers of 1.5 um a gate at L = 0.15 um) alternated `a` and `b` fingers in two strips, as the earlier bank did, so that the differential current flowed between neighbouring fingers through their shared diffusion. Because the RF model takes every finger as contacted at both ends, each side of a strip then carried two straps, one for each gate, and every finger passed under the other gate's strap to reach its own. Magic gave 26 fF of wiring a side (6.8 fF from `a` to `b`, 8.0 fF to `ctl` and 4.6 fF to the substrate), nearly as much as the fingers' own Cmin of 26 fF, and the ratio fell from 1.73 for the fingers alone to 1.37 at tt. Its wiring resistance (0.51 ohm a side) lowered Qmax by 10.5 %.

In the project's model with that unit at every node, no finger count and line length met the loss row: at best 13.6 dB mean loss at ss_hot, with a cell Bloch phase of 58 degrees at 65 GHz, because the lower ratio needs a longer line for the same step. The model showed that the wiring capacitance cost far more than its resistance: a unit with a quarter of that capacitance and twice the resistance came to 12.2 dB.

The unit was redrawn with strips of one gate each, stacked `a`, `b`, `b`, `a`, one strap on each side of a strip and no poly under a strap of the other gate. The differential current now leaves through the source and drain columns of an `a` strip and crosses to its `b` partner on a Metal2 bar over each column. That adds 0.56 ohm a side, and the unit's wiring resistance comes to 1.06 ohm a side, but its wiring capacitance fell to 10.8 fF a side and its ratio rose to 1.50 at tt. With 14 fingers a gate and 212 pH a section the `sparams` bench gives 12.77 dB mean loss at ss_hot (runs of `signoff sim signoff/foyvane.toml sparams` on the extracted core, before the clean-clone run that the README names).

A narrower bus (1 um instead of 2 um) took 0.7 fF a side off the wiring and added 0.1 ohm; the shifter lost 0.03 dB more at ss_hot, so the bus stays at 2 um.
