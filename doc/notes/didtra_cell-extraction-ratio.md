# Cell: the extraction took the ratio under its limit

The schematic sized for corner margin gave R of at least 1.314 and a Cp0 move of at most 4.36% over the five corners. The first extraction of the drawn cell gave R of 1.286 at tt, 1.248 at hot_low and 1.243 at slow in the fast range, under the specification's 1.25, with a Cp0 move of 3.12% at fast (ratio and Cp0 benches on the extracted cell).

## Cause

Extraction adds about 30 fF to N3 and N4 (most of it the fringe that Magic gives every MIM plate, beside the 249 fF of Cp1), about 15 fF to N1 and N2, 14 fF to G5 and 27 fF to VL. The extra load on N3 and N4 lowers dVo, and the extra load on G5 lowers k, so ln R fell by about 22%. The schematic's estimated wire loads of 1 to 2 fF a node had missed the MIM fringe. The Cp0 move fell in the same proportion, which left room on that row.

## Fix

Both rows scale with k, so we raised k again with a smaller MIM on G5, and the dummy on N3 follows it. On copies of the extracted netlist, runs at slow, hot_low and fast gave:

| MIM on G5 | R, slow, fast range | R, hot_low, fast range | Cp0 move, fast |
|---|---|---|---|
| 92 fF (6.6 um) | 1.243 | 1.248 | 3.12% |
| 69 fF (5.7 um) | 1.292 | | |
| 58 fF (5.2 um) | 1.321 | 1.324 | 4.01% |
| 51 fF (4.8 um) | 1.349 | 1.348 | 4.51% |

We chose 58 fF. With the layout redrawn to it, the analog configuration's run on the extracted cell gave R from 1.327 (slow) to 1.444 (fast) and a Cp0 move from 2.79% to 4.18% (fast, fast range), which meets the aims of 1.30 and 4.5%.

The pair was then redrawn common-centroid, each of Q1 and Q2 as two halves in the row Q1a Q2a Q2b Q1b. The longer gate and drain tracks added about 3.7 fF to N3 and N4 and 2 fF to N1 and N2, and coupled N3 to N4 by 1.3 fF instead of 0.4 fF. R fell to 1.289 at hot_low (analog configuration's run). The same edit of the extracted netlist as above gave 1.312 at hot_low with 50 fF on G5 and 1.326 with 44 fF, with a Cp0 move of 3.86% and 4.01% at fast. We chose 44 fF (4.5 um). With the layout redrawn to it, the analog configuration's run gave R from 1.328 (hot_low, fine range) to 1.453 (fast) and a Cp0 move from 2.98% to 4.14% (fast, fast range).
