# Tap collector-emitter voltage on the enable edge

The plan holds every npn13G2 between 0 and 1.5 V collector to emitter on both edges of `test_en`. The `selftest` bench finds the reference tap's devices at -0.056 V at tt and -0.065 V at ff_cold, and the `testbias` bench finds the Gilbert quads at -0.05 V at ff_cold, all on the enable edge.

The cause was found in scratch runs of `selftest_quick` with `test_en` stepped from 0 to `vdd` at 0.5 ns and the tone present, run to 2.5 ns. Two things happen. When `drive` rises, the 800 um header's gate falls, and its gate-to-drain capacitance pulls `vtest` to -0.050 V at ff_cold before the header conducts, through the clamp that still holds it; the cascode collectors follow `vtest` down while their emitters stay near 0 V (cascode, -0.063 V). Then, as `vtest` rises, the pair bases are carried up by their coupling to `vtest` and lift the shared emitter, while the pull-downs still hold the cascode emitters at 0 V (pair device, -0.065 V).

| Attempt | Change (scratch, ff_cold) | Pair device (V) | Cascode (V) | `vtest` least (V) | Kept |
|---|---|---|---|---|---|
| as drawn | | -0.065 | -0.063 | -0.050 | |
| 1 | MIM of 5, 7, 10, 12 and 14 um square from `drive` to `vtest`, so that `drive` lifts `vtest` as the header gate falls | -0.062 to -0.020 | -0.044 to -0.020 | -0.031 to -0.001 | no: `vtest` rising pushes `drive` to 4.38 V through the same capacitor, over the 3.6 V of the sg13_hv gates it drives, and the enable comes 0.3 ns later |
| 2 | emitter pull-down 2, 4 and 8 um wide instead of 0.5 um | -0.021 | -0.062 | -0.050 | no |
| 3 | `vtest` clamp 20, 40 and 80 um wide instead of 10 um | -0.020 (with attempt 2) | -0.048, -0.036, -0.028 | -0.035, -0.022, -0.012 | no |
| 4 | attempts 2 and 3 together (2 um, 80 um) | -0.020; -0.019 at tt | -0.028; -0.026 at tt | -0.012; -0.011 at tt | no |

Attempt 1 removes the undershoot of `vtest` but needs a stiff source that rises with the header gate, which the level shifter does not have. Attempts 2 to 4 halve the dip but none brings it to 0 V: with `vtest` held within 1 mV of ground (attempt 1 at 10 um with the 2 um pull-down), the cascode still reads -0.020 V about 0.2 ns after `test_en` rises, before the header moves (the tone is present; the cause of that last dip was not found). A stronger clamp also pulls `vtest` down faster at the end of the disable edge, which the disable sequence was centred without, so that change would need the `testbias` and `selftest` benches at every corner again. The committed sizes are kept, and the row stays on the pending list with -0.065 V at ff_cold. The `testbias` bench was not run with any of these attempts.
