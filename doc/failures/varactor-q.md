# Varactor Q and ratio

The varactor budget asks for a Cmax/Cmin ratio of 2.0 or more with Qmax of 7 or more and Qmin of 15 or more at ss_hot. No sizing of sg13_lv_pmos with its RF model (`rfmode=1`) meets all three. Each attempt below was run as a differential Y-parameter measurement at 60 GHz with the control at 0 and at `vdd` (scratch sweeps of one device, then the `varactor` bench).

| Attempt | Sizing | Result at ss_hot | Cause |
|---|---|---|---|
| 1 | one device of 80 fingers, 0.15 um wide, L = 0.13 um | Qmax 1.9, ratio 1.39 | the RF model puts a fixed gate access resistance (`rgo`, 22 ohm) on each device, so one large device loses its Q |
| 2 | 16 fingers of 0.3 um, L from 0.13 to 0.3 um | ratio 2.0 needs L of 0.16 um or more, where Qmax falls under 4 | the source-drain and channel resistance grows with L, while the ratio needs L well above the overlap length |
| 3 | units of 4 fingers of 0.15 um, each its own device, L = 0.14 um, 16 units a gate | Cmin 34 fF, Qmin 13.6, Cmax 55 fF, Qmax 11.7, ratio 1.61 | chosen |

Attempt 3 misses the ratio and Qmin but exceeds Qmax. A two-port cascade of seven sections at ss_hot with the figures of each attempt gave, for the sections alone, a mean loss of 7.5 dB and a spread of 3.5 dB with attempt 3, against 9.9 dB and 11.8 dB for the best ratio-2 device (L = 0.18 um). The lower ratio is taken up by a shorter line (127 pH per side and section, with no capacitance of its own but its wiring). The fix is therefore the unit array of attempt 3, and the ratio budget stays unmet. Each unit must be drawn with its own gate strap so that the extracted netlist keeps the same device count.

Cmax - Cmin moves by -6.6 % at ss_hot and +4.4 % at ff_cold against tt, which is outside the 6 % budget at ss_hot.
