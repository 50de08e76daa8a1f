# Test mode held on from vddio after vdd is lost

The plan requires the test mode to turn off whenever `vdd` is absent, including when `vdd` is removed while the test mode is on. The level shifter of `testbias` came up off without `vdd` because of its weak pull-down on `latch` (sg13_hv NMOS, 0.3/10 um), but once on, that pull-down could not overcome the latch PMOS (0.5/1 um) holding `latch` high. With `vdd` gone, both core-rail buffer outputs fall to 0 V, so nothing else acts on the latch. The fault was found in the design review of the drawn core.

The `testbias` bench was extended with the case: the test mode is enabled with `vdd` present, then `vdd` and `test_en` are ramped to 0 V over 50 ns while `vddio` stays up. On the cell as it was, at tt, `vtest` stays at 3.26 V and 6.06 mA is drawn from `vddio` 200 ns after `vdd` reaches 0 V, with `latch` at 3.08 V. The measurement of `vtest` falling under 0.1 V finds nothing, which voids the run.

The fix is an sg13_hv NMOS on `latch` (2/0.45 um), gated by a sense node in the `vddio` domain. An NMOS with its gate on `vdd` (4/0.45 um) holds the sense low while `vdd` is present, and a long PMOS load (0.3/10 um) pulls it up once `vdd` has fallen. The load is switched by `latch_b`, so it conducts only while the test mode is on, and the sense draws no current with the test mode off.

| Attempt | Change | vdd loss, `vtest` under 0.1 V (ns) | Current after (uA) | Enable / nbias settled / disable (ns) | Kept |
|---|---|---|---|---|---|
| before | | not reached | 6058 | 2.195 / 4.664 / 21.19 | |
| 1 | sense load 0.3/10 um with its gate on `latch_b` | 47.9 | 0.0096 | 2.314 / 4.762 / 21.61 | no |
| 2 | sense load 0.3/10 um with its gate on `vss`, switched by a 0.3/0.45 um PMOS on `latch_b` | 47.7 | 0.0096 | 2.200 / 4.669 / 21.21 | yes |

All figures are from the `testbias` bench at tt. Attempt 1 turned the test mode off, but the 3 um² gate of the long load sat on `latch_b`, which the weak latch PMOS charges on the disable edge and which drives the header driver on both edges, so the enable came 0.12 ns later and the disable 0.42 ns later. In attempt 2 the long device keeps its gate on ground and only the smallest switch loads `latch_b`, which brings both edges back within 0.03 ns of the cell before the change.
