# Gilbert load drop and quad window

The Gilbert stack budget asks for a 0.25 V load drop at the quiescent point and a switching-quad collector-emitter voltage of 0.7 to 1.3 V, together with a conversion of 3.5 or more at ss_hot. No sizing tried here meets all three.

The reference tone reaches the quad bases with only 70 to 95 mV of peak differential swing, close to 2 VT at 125 C, so the quad does not switch fully and the conversion has little to spare. The attempts in order were a terminated branch-line hybrid after a plain tap (0.69 at ss_hot), then a cascoded tap with a tuned load, a lowpass and highpass hybrid driving the lo inputs and a delta-VBE reference that makes the tail currents follow absolute temperature (1.55), and then a lighter Gilbert rf input with a retuned tap. With that last circuit and the drop held at 0.25 V at tt, the `gilbert` deck gives 2.48 at ss_hot. Conversion scales with the drop over VT, so the drop was raised to 0.40 V at tt (0.43 V at ss_hot, 0.55 V at ff_hot), and the `gilbert` bench then gives 3.99 at ss_hot and 11.4 at tt.

The price is the quad window at the strongest states. Each collector swings between vtest and twice the drop below it, so with a 63 mV tone at the output line the scratch runs of `selftest_quick` gave a quad collector-emitter voltage from 0.38 V (ff_hot, soft saturation) to 1.37 V (ff_cold). The 1.5 V limit holds in every run made, and the `testbias` bench shows it on both edges of `test_en` at every corner, without a tone. At ff_hot the quiescent point is 0.81 V, so from the conversion there even the weakest state is estimated to take the quad to about 0.65 V.

| Attempt | Circuit | Load drop at tt (V) | Conversion at ss_hot | Quad collector-emitter (V) |
|---|---|---|---|---|
| 1 | terminated branch-line hybrid after a plain tap | 0.25 | 0.69 | not recorded |
| 2 | cascoded tap with tuned load, lowpass and highpass hybrid, delta-VBE reference | 0.25 | 1.55 | not recorded |
| 3 | attempt 2 with a lighter Gilbert rf input and the tap retuned | 0.25 | 2.48 | not recorded |
| 4 | attempt 3 with the drop raised (committed) | 0.40 | 3.99 | 0.38 (ff_hot) to 1.37 (ff_cold) |

Since conversion follows the drop over VT, attempt 3 would need a drop of about 0.35 V at tt to reach 3.5 at ss_hot, which the 0.25 V budget does not allow; the budget's drop and window are on the pending list with the figures of attempt 4.
