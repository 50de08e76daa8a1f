# Detector linearity

The production test reads every state at 27 C, and the reading's size jumps by about 3 dB at the half-turn steps. The aim here was an amplitude-to-phase conversion of the detector path under 0.5 degree a dB from 25 to 60 mV at the output line, and under 0.2 dB of compression at 60 mV, at ss_27, tt and ff_27, with the `gilbert` bench's rows kept (tap input 15 fF or less a side, conversion 3.5 or more at ss_hot) and the test current at 12 mA or less at tt. The phase aim is met; the compression aim is not.

The `detector` bench of `benches/production.toml` holds the weak tone at six levels from 15 to 80 mV, each at 0, 180, 90 and 270 degrees, and takes each detector's response as one complex number, so that its angle needs neither the other detector nor the hybrid's quadrature. Its angle is the path's phase, which is also the way the reading turns. Compression is taken against the small-signal slope extrapolated from 15 and 25 mV.

## Where the amplitude-to-phase conversion came from

Scratch copies of the bench at tt, with 0 V meters on the collectors of the output tap's cascodes and of gilbert_i's RF pair, gave the fundamental at every stage. From 15 to 60 mV the tap's collector current kept its phase within 0.3 degree and grew 1 dB faster than the tone, but the tap's output, the Gilbert RF bases, turned by 16.4 degrees: the RF pair, bare and driven with 50 to 225 mV, has an input capacitance that grows with the tone and detunes the tap's tank. The pair's own transconductance turned 4.6 degrees more and compressed by 4.9 dB, and the quad took 3.3 degrees off, 17.4 degrees in all. The angle at the tap output tracks the reading's at every process: 1.0, 1.8 and 2.4 degrees a dB at the tap output against 0.60, 1.84 and 2.77 for the reading at ss_27, tt and ff_27.

## Fix

The RF pair of each Gilbert cell has its tail split in two, three units of the reference each, and a 151 ohm rppd (2 um by 0.9 um) between the emitters, so that no DC crosses it and the pair's collector-emitter voltage is unchanged. The degenerated pair loads the tank less and more evenly, and the tap output's angle moves 0.29 to 0.34 degree a dB. More degeneration makes the quad's share the larger one, of the other sign.

| Attempt | RF pair | Run | AM-PM, reading (deg/dB) | Compression at 60 mV (dB) | Small-signal conversion | Kept |
|---|---|---|---|---|---|---|
| as before | bare | bench, ss_27 / tt / ff_27 | 0.60 / 1.84 / 2.77 | 3.40 / 5.27 / 7.29 | 9.34 / 14.5 / 21.1 | |
| 1 | 151 ohm between split tails | bench, ss_27 / tt / ff_27 | -0.39 / -0.31 / -0.18 | 2.86 / 3.72 / 4.40 | 8.09 / 11.2 / 13.9 | yes |
| 2 | 303 ohm (1 um by 0.9 um) | scratch, tt, 0 and 180 degrees only | -0.76 | 2.82 | 9.6 | no: AM-PM |
| 3 | 587 ohm (1 um by 2 um) | scratch, tt, 0 and 180 degrees only | -1.05 | 2.14 | 8.7 | no: AM-PM |
| 4 | 119 ohm (2 um by 0.65 um) | bench deck in scratch, ss_27 / ff_27 | -0.29 / 0.10 | 2.96 / 4.88 | 8.28 / 14.9 | no: twice the spread over process, more compression |

The scratch runs of attempts 2 and 3 read the I/Q vector at 0 and 180 degrees only, which gives 2.16 degrees a dB and 5.14 dB for the circuit as before at tt, and -0.25 and 3.65 dB for the 151 ohm pair. With attempt 1 the `gilbert` bench gives a conversion of 4.61 at ss_hot (4.98 before) and 10.3 at tt, tap input 14.67 fF at ss_hot and 13.61 fF at tt, output settling of 0.59 and 0.50 ns, and 6.03 mA of test current at tt (12.65, 0.47 ns and 6.03 mA at tt before). The `selftest` bench at tt gives a least I/Q distance of 107.7 mV (126.0 before) and 99.5 mV at least over its six mismatch samples (116.5 before), 6.23 mA and npn13G2 collector-emitter voltages of -0.052 to 1.22 V, and the `testbias` bench at ff_cold -0.048 to 1.27 V, as before the change. Halving the `detector` bench's time step at tt moved the AM-PM from -0.311 to -0.304 degree a dB and the compression from 3.72 to 3.70 dB, and the two halves of any averaging window differ by 1.24, 0.50 and 0.13 mV at most at ss_27, tt and ff_27, against readings of 128 to 430 mV.

## Compression

Compression is not met: 2.86 to 4.40 dB at 60 mV over the three processes with attempt 1. Its cause is the size of the Gilbert output, not a device that can be degenerated. The differential DC output of a cell cannot pass its tail current times its load times 2/pi times the quad's switching, about 1.27 times the 0.40 V load drop times the switching, and the readings stop near 0.50 V at tt and 0.55 V at ff_27 at 80 mV whatever the RF pair. A tanh-like limit compresses by 0.2 dB at about a quarter of its full scale, so the reading at 60 mV would have to stay near 0.13 V at tt, a conversion of about 2.2 there. The conversion at ss_hot must be 3.5 or more, and it is 0.45 of tt's at 25 mV (4.61 against 10.3), so with the present spread over the corners tt's must be near 7.8. Both hold only with a conversion at ss_hot about 1.6 times that at tt, against 0.45 times now, or with a full scale about 3.5 times larger, which at the same switching is a load drop near 1.4 V in a stack whose `vtest` is 2.94 V at ss_hot and 3.26 V at tt; ff_27, whose conversion is higher still, needs more. The output tap compresses too: 0.64 dB from 15 to 60 mV at tt with attempt 1, where the bare RF pair's growing capacitance had hidden it as a 0.9 dB rise.
