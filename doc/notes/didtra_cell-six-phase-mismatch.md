# Mismatch margin of the six-phase cell over 30 samples

The mismatch goals are judged over the 30 fixed-seed samples of the mismatch bench. With the six-phase decode, the margin mean(Ts15 - Ts80)/(sigma15 + sigma80) fell in the fast range from 10.13 to 8.70 at tt and from 7.98 to 6.73 at slow, while the fine range rose from 7.01 to 7.60 at tt and from 5.31 to 5.75 at slow. Sigma of Ts(15 fF) in the fast range rose from 0.20 to 0.24 us at tt.

## Cause

The same seeds give the two cells different sets of samples, and a sigma taken over 30 samples has a relative spread of about 13% from one set to the next. We ran the mismatch bench at tt with 300 samples on the extracted cell of each decode (`signoff sim signoff/didtra.toml mismatch --corner tt --samples 300`, on commit 4c81b5a for six phases and 85f208b for five). The first 30 of them are the samples that CI judges.

| Samples | Five phases, fast | Six phases, fast | Five phases, fine | Six phases, fine |
|---|---|---|---|---|
| 1 to 30 | 10.12 | 8.70 | 7.01 | 7.60 |
| 31 to 60 | 7.32 | 8.78 | 7.36 | 6.98 |
| 61 to 90 | 10.11 | 9.26 | 6.48 | 6.55 |
| 91 to 120 | 8.49 | 10.75 | 7.26 | 6.79 |
| 1 to 300 | 8.92 | 8.79 | 7.04 | 7.02 |

Over 300 samples sigma of Ts(15 fF) in the fast range is 0.284 us on the five-phase cell and 0.282 us on the six-phase cell, and sigma of Ts(80 fF) is 0.199 us on both. The margin falls by 1.5% in the fast range because the mean of Ts15 - Ts80 is 4.23 us on the six-phase cell against 4.31 us. The fine range moves by 0.3%.

## Outcome

At tt the decode does not add spread, and the fall of the 30-sample figure comes from the draw of the samples. We did not run 300 samples at slow, where the 30-sample figure fell by as much. The figures that CI judges stay those of the first 30 samples, and we made no change to the circuit for them.
