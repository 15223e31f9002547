Held error (error_mv of the hold bench) over mismatch samples, from the runs in build/mc.

| Corner | vin (V) | Samples | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | 0.30 | 3 | 3.000 | 4.583 | 16.748 |
| tt | 0.38 | 3 | 2.667 | 4.933 | 17.465 |

Held error at the code of the trim search (error_low_mv, error_high_mv, error_mv of the trim bench) and the largest code, from the runs in build/mc/trim.

| Corner | vin | Samples | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | 0.30 V | 3 | 0.333 | 1.258 | 4.108 |
| tt | 0.38 V | 3 | -0.250 | 1.561 | 4.934 |
| tt | worse of the two | 3 | -0.667 | 1.528 | 5.249 |

| Corner | Samples | Largest abs(code) |
|---|---|---|
| tt | 3 | 27 |
