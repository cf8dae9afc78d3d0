# Transfer pair: margin of the ratio against the Cp0 move

The specification holds Ts(15 fF)/Ts(80 fF) at 1.25 or more and the Cp0 move at 5% or less, both on the extracted cell at every corner. We aim at R of 1.30 or more and a Cp0 move of 4.5% or less on the schematic, so that layout capacitance cannot take either row over its limit. After the mirror and leakage repairs, with Cx 133 fF, Cr 12 fF and 69 fF on G5, the schematic gave R down to 1.329 (hot_low, fast range) and a Cp0 move up to 4.91% (fast, fine range), so the Cp0 aim was missed.

Both figures scale with the converter's exponent, so we looked for sizes that lower the Cp0 move at the fast corner for a given R at hot_low. Each row of the table is one run of the ratio bench at hot_low and of the Cp0 bench at fast, on copies of the schematic netlists. The last column is the Cp0 move in the fine range at fast over ln R in the fast range at hot_low.

| Cx | Cs | Cr | MIM on G5 | R, hot_low, fast range | Cp0 move, fast, fine range | ratio |
|---|---|---|---|---|---|---|
| 133 fF | 53 fF | 12 fF | 69 fF | 1.329 | 4.91% | 17.3 |
| 207 fF | 69 fF | 12 fF | 69 fF | 1.447 | 6.84% | 18.5 |
| 207 fF | 53 fF | 12 fF | 69 fF | 1.304 | 5.08% | 19.1 |
| 133 fF | 53 fF | 9 fF | 69 fF | 1.322 | 4.83% | 17.3 |
| 133 fF | 53 fF | 20 fF | 69 fF | 1.348 | 4.99% | 16.7 |
| 133 fF | 53 fF | 35 fF | 69 fF | 1.379 | 5.28% | 16.4 |
| 133 fF | 53 fF | 54 fF | 69 fF | 1.423 | 5.65% | 16.0 |
| 103 fF | 53 fF | 20 fF | 69 fF | 1.352 | 4.81% | 15.9 |
| 133 fF | 53 fF | 20 fF | 84 fF | 1.308 | 4.47% | 16.6 |
| 103 fF | 53 fF | 35 fF | 92 fF | 1.326 | 4.35% | 16.0 |
| 103 fF | 53 fF | 20 fF | 84 fF | 1.318 | 4.37% | 16.2 |
| 77 fF | 53 fF | 35 fF | 92 fF | 1.330 | 4.36% | 15.3 |
| 54 fF | 53 fF | 35 fF | 103 fF | 1.313 | 4.11% | 14.7 |
| 77 fF | 53 fF | 54 fF | 103 fF | 1.336 | 4.30% | 15.2 |

A larger Cx, which the plan expected to flatten the pair's curve, made the trade worse, and a larger Cr and a smaller Cx made it better. Cr moves the pair's balance point away from the range of N1, and the larger step on a smaller N1 keeps the pair further into strong inversion. The MIM on G5 then sets the common scale of both figures through k.

We chose Cx 77 fF, Cr 35 fF and 92 fF on G5. Over the five corners the ratio bench gave R from 1.314 (slow, fast range) to 1.472 (fast, fine range) and the Cp0 bench a move from 2.72% to 4.36% (fast, fine range), which meets both aims. The smallest Cx would leave more margin on the Cp0 row but less on R, which extraction lowers.

The extraction then moved both figures by about a fifth (note on the extraction and the ratio), and the MIM on G5 was cut to 58 fF, and later to 44 fF with the common-centroid pair, to restore R on the extracted cell. With 58 fF the bare schematic, which has no wire loads since the cell was drawn, gives R from 1.420 to 1.641 and a Cp0 move up to 5.69% at fast in the fine range (ratio and Cp0 benches with `--schematic`). The aims now hold on the extracted cell, where the specification holds the rows, and not on the bare schematic.
