# Restart reads a common-mode offset as no recovery

## What was seen
In the mismatch runs (doc/mismatch.md), restart failed in five of the twelve samples with messages such as "cmout is still 18.0 mV from its settled value at the end of the record", although the filter had recovered. The samples that passed read 0.57 to 3.00 us, against 0.53 us at worst without mismatch in the CI run of commit 0cb4427.

## Cause
The bench measures recovery as the time until the period averages of vout, cmout, dbp and cmbp stay within 10 mV of zero. Under mismatch, the CMFB settles the output common mode up to 19.7 mV away from vcm, and int1's up to 13.4 mV, so the record ends outside the band. Measured against each record's own final value with the same settling function, every sample recovers in 0.61 to 2.89 us, read from the waveforms of the same runs. The longer recoveries under mismatch are real. The hold leaves a differential output behind, which the filter settles with its own step response.

## Fix
Commit 11437e8 changes saltune/transient.py's settle_time for both restart and startup. Each signal now settles to its own final value, the mean of its period average over the last microsecond, and the settling time runs until the average stays within 10 mV of that value. A final value more than 50 mV from zero (the inputs' common-mode range) is an error, as is a signal that still moves by more than 10 mV in the last microsecond, so a latched or drifting output still fails the bench.
