# Production test

The tester applies a -10 dBm tone at 60 GHz, raises `test_en`, clears the counter with `rst_n`, and reads I and Q for each of the 16 states as the strobe steps them (see the datasheet). `foyvane/production.py` turns the 32 readings of a part into pass or fail for each state:

    python -m foyvane.production --reference REFERENCE.csv ... PART.csv ...

Each file holds one part as a table of `state,i_mv,q_mv`. The command prints pass or fail for every state with the reason of each failure, and exits with an error when any state of any part fails.

## Procedure

The readings are taken about the centre of the circle through them, which holds where whole states are missing, as with a stuck swap. Their phases are fitted as

    phase_k = rotation + scale * section_k + swap * [k >= 8]

where section_k is the phase of state k mod 8 in the first reference part. The fit takes out what every part moves together: the rotation of the whole constellation (which the detector's own delay and the simulation's time step also move), the size of the step, which follows the process corner, and the phase of the quad. A healthy part then leaves residuals of a few degrees, and a stuck section leaves residuals near a whole step at the states that it reaches, or a step scale outside the band.

A state fails when any of these leaves the band that the reference parts span, widened by its guard band:

| Figure | Guard band | States failed |
|---|---|---|
| span of I against the span of Q | outside 0.2 to 5 | every state, a detector is dead |
| fitted step scale | 0.04 | every state but 0 |
| fitted swap phase | 4 degrees | states 8 to 15 |
| residual phase of the state | 4 degrees | that state |
| radius of the state against the median radius | 0.15 | that state |

The phase guard band holds 2 degrees of numerical error, by which halving the self-test's time step moved the angles between states, and as much again for parts that lie between the simulated ones. The reference parts are the self-test readings of the five corners and the six mismatch samples at tt from the sign-off run, never 22.5 degrees times the state, because the test mode reads the output against incident plus reflected wave at the input.

## Cases

`make production-cases` writes the cases into `tests/cases/production`, and `tests/test_production.py` judges every one against the reference parts. A healthy case must pass in every state, and a faulty one must fail in at least one. A case that the procedure gets wrong is listed in `tests/cases/production/misses.txt`, and the test checks that list rather than failing.

The healthy cases are the self-test runs of the `.ci/run` on a clean clone of commit 2fb7177 (five corners, six mismatch samples at tt) and of `make selftest-ss-hot` (six mismatch samples at ss_hot). The faulty ones are the self-test bench at tt on a copy of the netlists with one fault each: a section's driver input tied so that its control stays at `vdd` (stuck on) or at 0 V (stuck off), both swap drivers tied (stuck straight or crossed), or the tail of one Gilbert cell cut off (dead I or Q). All are schematic figures with the drawn core extracted, like the sign-off rows. These cases were simulated on the design before the sections became ladders of three cells. Since then the test-mode phase lies up to 15 degrees from S21 (11.85 degrees at tt) against up to 10 degrees before, so the cases and guard bands no longer describe the present shifter and are to be simulated again. The tests still run on them as they stand.

| Cases | Count | Expected | Judged so | States failed |
|---|---|---|---|---|
| healthy, the reference parts themselves | 11 | pass | 11 | none |
| healthy, ss_hot again and its six mismatch samples, the samples outside the reference | 7 | pass | 7 | none |
| section 1 or 7 stuck on or off | 4 | fail | 4 | 3 or 4 states each, near the states that the section reaches |
| section 2 to 6 stuck on or off | 10 | fail | 10 | 15 or 16 states, through the step scale |
| swap stuck straight or crossed | 2 | fail | 2 | states 8 to 15 |
| dead I or Q detector | 2 | fail | 2 | every state |

No case is judged wrong, so the list of misses is empty. The 11 reference parts pass by construction, so only the ss_hot samples test the guard bands against healthy parts. A stuck section in the middle of the line drags the fitted step scale below its band, so the procedure fails nearly every state of such a part rather than only the states that the section reaches. Stuck section 1 leaves state 1 reading like state 0, and the procedure fails state 0 and its neighbours instead of state 1. It still rejects the part, which is what the tester needs, but it cannot name the faulty section.
