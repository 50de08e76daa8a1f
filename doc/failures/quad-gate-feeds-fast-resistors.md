# Mean loss with fast resistors on the quad gates

The mean insertion loss was judged at the five sign-off corners only, where the resistors and capacitors move with the transistors. At slow MOS, 1.08 V and 125 C with fast resistors and capacitors, `sparams` of the whole shifter with 4.7 kohm gate feeds on the swap quad gave 13.065 dB with a slow npn13G2 and 13.008 dB with a fast one (`ss_mos_fast_passives`), against 13 dB, where ss_hot gave 12.997 dB. The quad's 20 gate feeds (rppd, 0.5 um by 9 um) fall from 5.26 kohm at ss_hot to 4.32 kohm there, so each gate follows its channel less and more of the line's signal is shunted through the gate capacitance into the swap drivers. With those 20 resistors alone at their fast value, ss_hot gave 13.046 dB. The other resistors on the line add about 0.02 dB, fast capacitors under 0.002 dB, and a fast npn13G2 takes back about 0.06 dB through the idle taps.

`make crossings` ran the block benches alone, and the `swap_quad` bench there already showed its worst loss at slow MOS with fast passives (4.38 dB). The crossing configuration now holds both crossings and judges the shifter's mean loss there with the `sparams` bench.

The power lost in a feed goes as the square of the gate's signal over its resistance, so a longer feed of the same width cuts it in proportion. Each attempt was a scratch copy of the merged quad and its schematic with every feed at another length, run on `sparams` at the worse crossing (slow npn13G2) and at ss_hot:

| Attempt | Feed (um) | Feed at tt / fast, 125 C (kohm) | Worse crossing (dB) | ss_hot (dB) |
|---|---|---|---|---|
| as built | 9 | 4.71 / 4.32 | 13.065 | 12.997 |
| 1 | 12 | | 13.000 | 12.946 |
| 2 | 14 | | 12.976 | 12.927 |
| 3 | 18 | 9.28 / 8.52 | 12.951 | 12.911 |

The feed resistances come from an operating point of one rppd in the kit's resistor corners. Attempt 3 is drawn: the resistor column grows by 9 um and the cell to 939 um². Magic finds the same capacitance on every gate and port as before, and the drawn, extracted and merged quad gives 12.893 and 12.951 dB at the two crossings, as the scratch copy did. The gate time constant doubles with the feed. `chain` on the scratch copy gives a worst step of 8.019 degrees at ss_hot and 1.423 at ss_cold (8.006 and 1.36 with 4.7 kohm), with every state's phase moving by 0.084 degree at most within its window, and `code_step` gives 1.484 and 1.467 V at ff_cold and ff_hot (1.484 and 1.468 V). The quad's own loss falls from 3.49 to 3.41 dB at tt and from 4.40 to 4.33 dB at ss_hot, and its return loss from 16.4 to 15.4 dB at tt.
