# Half-turn step against the mean loss

With 212 pH a section, the steps that close each half turn (code 3 to 4 and 11 to 12, line states 7 to 8 and 15 to 0) erred by 9.57 degrees at ss_hot and 5.92 degrees at ff_cold in `chain`, so the step kept 1.68 degrees of margin at ss_hot alone. The sections were sized at tt before the drawn varactor lost 6.9 % of its tuning range at ss_hot, and a line a little too short for its varactors makes the four-section jump too large at the slow corner. The fix is a longer line in each section, which brings ss_hot down and ff_cold up, but every picohenry of it also adds loss, and the mean loss at ss_hot had 0.09 dB left.

Each attempt was run on `sparams` at ss_hot and ff_cold with the drawn core's merged extraction, and the steps below are read at 60 GHz from the state table of that run.

| Attempt | Change | Step at ss_hot (deg) | Step at ff_cold (deg) | Mean loss at ss_hot (dB) |
|---|---|---|---|---|
| as built | 212 pH a section | 9.57 | 5.92 | 12.91 |
| 1 | 216 pH | 8.08 | 7.52 | 12.997 |
| 2 | 218 pH | 7.32 | 8.38 | 13.038 |
| 3 | 216 pH, quad matching lines 100 pH | | | 12.994 |
| 4 | 216 pH, quad matching lines 120 pH | | | 13.025 |
| 5 | 216 pH, port inductors 350 pH | | | 13.000 |
| 6 | 216 pH, port inductors 460 pH | | | 13.004 |

The loss grows by about 0.02 dB a picohenry. Attempt 2 misses the 13 dB row, and neither the quad's matching lines nor the port inductors (400 pH stays the best) give back enough loss to pay for a longer line. Narrowing the gap with a wider varactor finger (1.25 to 1.27 um) would cost about 0.06 dB a percent of step and needs the unit drawn again, so it was not tried.

Attempt 1 is kept. `chain` at ss_hot and ff_cold with 216 pH gives a worst half-turn step of 8.006 and 7.655 degrees, within 1 degree of each other, with the mean loss at ss_hot 0.003 dB inside its row. The 8.0 degrees aimed at is missed by 0.006 degree, because a longer line misses the loss row first.
