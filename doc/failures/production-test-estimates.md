# Production-test estimates

The production test estimates each state's S21 from the test-mode readings by taking off the offset of the simulated healthy parts, and guards each estimate by half the range of that offset over them. Four things tried on the way missed.

## Centre of the constellation

The first estimates took the readings about the centre of the circle through them, as the earlier procedure did. The known-answer tests showed that this circle does not hold once the states differ in size. A state made 7 dB weaker was read as 6.55 dB weaker, and every phase moved with it. The centre is now the median of the midpoints of states k and k + 8, which lie opposite each other because they differ by the swap alone, and the circle is kept for readings whose pairs are not opposite (a stuck swap). The same weak state is then read exactly, and the stuck swap still fails states 8 to 15 alone.

## Loss of the lossy case

The lossy case lowers the Q of the section spirals in a copy of the netlists, aiming at 2 dB more mean loss at 60 GHz at tt (`selftest` bench, its own S21).

| Attempt | Spiral Q | Mean loss (dB) | Rise over tt (dB) | Mean size of the readings (dB against 1 mV) | Kept |
|---|---|---|---|---|---|
| 1 | 9.3 | 14.93 | 2.70 | 49.81 | no, too far |
| 2 | 10.3 | 14.24 | 2.01 | 50.30 | yes |

The first Q came from a hand estimate of the spirals' share of the loss at tt, 3.2 dB, taken as the series resistance over twice a 50 ohm line. The first run put that share at 4.4 dB, and the second Q scales the first by it. The readings shrink by only 1.72 and 1.23 dB, because the detectors compress.

## Guard bands over the corners

Healthy ss_hot and ff_cold parts fail against the offsets of the five corners (`selftest` at each corner, schematic with the drawn core extracted). A part at the end of the offset's range is estimated with an error of half the range, and the guard adds the other half.

| Corner | Own worst step error (deg) | Estimated, guarded (deg) | Own RMS error (deg) | Estimated, guarded (deg) | Judged |
|---|---|---|---|---|---|
| ss_hot | 7.10 | 9.08, 11.91 | 4.71 | 7.95, 11.55 | fail on RMS |
| ff_cold | 7.96 | 10.79, 13.63 | 4.09 | 7.15, 10.66 | fail on the steps into 8 and 0 |

A common gain of the test-mode phase against the state's S21 error, fitted over the five corners, was tried to narrow the range. With gains from -0.2 to 0.6 the largest half range falls only from 5.75 to 4.48 degrees and that of the steps from 3.20 to 2.63 degrees, because ss_hot's test-mode phase of states 2 and 3 lies about 10 degrees from the other corners while its S21 does not. It was not kept. The two corners stand as listed misses of the production-test cases. The gap would close with a test mode whose phase follows S21 more closely over the corners, or with guard bands taken from parts at the tester's temperature, which needs the ss and ff corners simulated at 27 C.

## Stuck varactor unit

One varactor unit of a section with its control tied to ground was meant to fail. At tt each takes about a third of a section's step, and the three simulated parts meet every row by their own S21 (worst step 8.49, 6.27 and 4.89 degrees for sections 1, 4 and 7), so the test passes them. Section 1's unit is half a cell from the input node, whose voltage is the test mode's reference, and the estimate of that part has an RMS error of 1.60 degrees against a true 6.54. The cases stay in as listed misses. A stuck unit adds to the errors of the hot and cold corners, which a test at 27 C does not see.
