# Closed-form dVo against the extracted cell

The model_dvo bench compares equation 21 of "A Novel Sensor Cell Architecture and Sensing Circuit Scheme for Capacitive Fingerprint Sensors" (Section III-A), carried with unequal node capacitances, with N4's drop on the extracted cell over TRANSFER. Every input of the closed form is measured by the bench at the corner: C1, C2 and Cp1 by charge injection on the cell, dQ as C2 times N2's step, alpha from a DC sweep of the pair's own devices, and gamma from C2 and Cp1.

## Decision

At design review we decided that the closed form, applied to the circuit, takes alpha and gamma from the circuit. Neither is fitted to dVo.

- Alpha comes from the DC sweep of the pair's own devices, as before.
- Gamma is C2/(C2 + Cp1), with C2 and Cp1 on N4 each the mean of the bench's four charge-injection runs, since neither carries the finger.
- The row's figure error_pct is equation 21 with that gamma. The bench prints equation 21 with the paper's gamma of 0.5 beside it as paper_gamma_error_pct, and the numerical integration as integration_error_pct.
- The sizing script takes gamma from each candidate's own C2 and Cp1 in the same way.

The basis is the equal-node case. With C1 = C2 = C and Cp1 on both N3 and N4, the two devices move alike and stop together once dV4 (1 + Cp1/C) = dQ/C, so equation 21 holds exactly with gamma = C/(C + Cp1). This gives the paper's 0.91 at Cf = 0 with Cp1 = Cp0/10, where the paper's integration and equation 21 part. The paper's 0.5 fits its curves where Cp1 is far below Cp0 and Cf/Cp0 is above 0.1. Our pair runs near balance with Cp1 above C2 (section Cause), so the equal-node gamma is the nearer one.

On the five-phase cell the circuit's gamma was 0.425 and the closed form agreed within 3.9% (attempt 3 below), against 14.2% with the paper's gamma.

With gamma from the circuit the sizing script picks Cx 250 fF, Cs 4 fF, Cr 8 fF, Cp1 74 fF and k 0.5, with gamma 0.78. With the paper's gamma it picked Cs 8 fF, Cr 12 fF and Cp1 98 fF. R (1.26 at hot_low to 1.42 at cold_high) and the worst Cp0 move (4.8% at cold_high) are unchanged, while dQ/Cp1 at tt falls from 0.147 V to 0.097 V and dVo at 15 fF from 92 mV to 43 mV. The cell's sizes were set on the block and cell benches, so they do not follow the script.

## Six-phase cell

We ran the bench at tt on the six-phase cell, where dVo is N4 when PRE falls minus N4 when TRACK falls and G5 freezes (`signoff sim signoff/didtra.toml model_dvo --corner tt`, on the extraction, and again with `--schematic`). On the extraction the row is met at 4.8%. Alpha is 1.82, C2 261 fF and Cp1 354 fF, so gamma is 0.425.

| Cf | C1/C2 - 1 | dVo, cell | Equation 21, gamma 0.425 | Equation 21, gamma 0.5 | Integration |
|---|---|---|---|---|---|
| 15 fF | 0.033 | 180.1 mV | 176.0 mV (-2.3%) | 156.2 mV (-13.3%) | -3.7% |
| 22 fF | 0.058 | 184.2 mV | 183.3 mV (-0.5%) | 164.9 mV (-10.5%) | -2.6% |
| 40 fF | 0.125 | 194.1 mV | 199.4 mV (+2.7%) | 183.9 mV (-5.2%) | +0.8% |
| 80 fF | 0.269 | 213.5 mV | 223.9 mV (+4.8%) | 212.9 mV (-0.3%) | +6.0% |
| Worst | | | 4.8% (error_pct) | 13.3% (paper_gamma_error_pct) | 6.0% (integration_error_pct) |

On the schematic the bench gave 7.8% with gamma 0.435 (C2 238 fF, Cp1 309 fF) and alpha 1.78, against 5.9% with the paper's gamma and 10.0% for the integration. Without the extracted wiring the cell's own gamma runs from 0.46 to 0.55 with Cf, above the circuit's 0.435, so equation 21 overshoots at 40 and 80 fF.

## Record on the five-phase cell

These figures come from the extracted cell at tt before the six-phase code, with dVo read when HOLD rose and the paper's gamma of 0.5 in the row's figure. The recorded run of commit 85f208b gave the same 14.2%.

| Cf | C1/C2 - 1 | dVo, cell | Equation 21, gamma 0.5 | Gamma that fits the cell |
|---|---|---|---|---|
| 15 fF | 0.033 | 181.5 mV | 155.6 mV (-14.2%) | 0.40 |
| 22 fF | 0.058 | 185.5 mV | 164.3 mV (-11.4%) | 0.41 |
| 40 fF | 0.125 | 195.4 mV | 183.2 mV (-6.2%) | 0.44 |
| 80 fF | 0.269 | 214.9 mV | 212.1 mV (-1.3%) | 0.48 |

The bench measured C1 from 270 to 331 fF, C2 of 261 fF, 353 to 355 fF on each of N3 and N4, a packet of 101 fC (dQ/Cp1 of 285 mV), and alpha of 1.82 with the law's threshold at 0.77 V.

### Cause

The pair sized for strong inversion runs close to balance and with Cp1 above C1 and C2, which is where equation 21's fixed gamma does not hold.

- Cr offsets Cp0, and Cs and Cx load both nodes alike, so C1/C2 - 1 is only 0.03 to 0.27 over the Cf range. This plays the part of Cf/Cp0 in the paper, which finds that equation 21 and the numerical integration part below 0.1, because gamma then depends on Cf. Our 15 fF and 22 fF points lie there.
- The paper assumes Cp1 far below Cp0. Our Cp1 is 1.35 times C2, chosen so that a step of about 0.4 V keeps the pair in strong inversion while dQ/Cp1 stays below Vth. Near balance gamma tends to C2/(C2 + Cp1), which is the paper's 0.91 at Cp1 = Cp0/10 but 0.43 here.
- The error falls from 14% to 1% as Cf grows, since the gamma term is weighted by (C2/C1)^(alpha+1), which drops from 0.91 to 0.51.

Strong inversion itself is not the main cause. The sweep puts the alpha-power law's cut-off 0.17 V below the precharged sources, so only 0.22 V of the 0.39 V step on N2 lies in the law's range. The numerical integration of equations 2 to 11, which applies the law over the whole swing, still agrees with the cell within 4.9%. Body effect drops out of equation 21. With a threshold linear in the source voltage (slope eta), both the overdrive at t0 and Q2's stopping point scale by 1 + eta, so the result is unchanged. The sweep moves the source, so it folds eta into alpha and the cut-off in any case. We did not count it as an attempt.

### Attempts

No attempt uses a constant fitted to the cell. The bench printed each figure beside error_pct. It now prints attempt 3 as error_pct and the integration alone beside it.

| Attempt | Change to equation 21 | 15 fF | 22 fF | 40 fF | 80 fF | Worst |
|---|---|---|---|---|---|---|
| Equation 21 | none, gamma 0.5 | -14.2% | -11.4% | -6.2% | -1.3% | 14.2% |
| 1, moving nodes | Q1's charge raises N1 over t0 to t1, so Q1 stops once I2(0) t1/Cp1 + gamma I1(0) t1/C1 = dQ/C1 | +13.3% | +12.6% | +10.9% | +7.4% | 13.3% |
| 2, threshold at the pair's operating point | the law's cut-off where the sweep puts it, 0.16 to 0.17 V below the precharged sources, so I1(0) and I2(0) see only the part of each step beyond it | +19.7% | +20.9% | +22.3% | +20.3% | 22.3% |
| 3, gamma at balance | gamma = C2/(C2 + Cp1), the exact result for equal nodes | -3.4% | -1.6% | +1.7% | +3.9% | 3.9% |
| Integration, for reference | equations 2 to 11 with the measured law and capacitances, the finger, SETTLE and 2 us of TRANSFER | -4.7% | -3.6% | -0.2% | +4.9% | 4.9% |

- Attempt 1 keeps equation 12's constant I2 over t0 to t1. Near balance t1 comes close to t2 and I2 has already fallen, so the correction overshoots.
- Attempt 2 stops Q1 once N4 has fallen by the part of N1's step beyond the cut-off, which roughly halves dVb (94 mV at 15 fF, against 163 mV on the cell's N3), while Q2 still runs through its whole step. The cell's Q1 keeps conducting below the law's cut-off just as Q2 does, so the offset belongs to neither device's stopping point.
- Attempt 3 is the best closed form, at 3.9% (80 fF). The cell's own gamma still runs from 0.40 to 0.48 with Cf, against a fixed 0.425.

The same bench at slow and fast, outside the row, which is judged at tt alone, gave 17.8% and 11.2% for equation 21, 6.1% and 3.8% for attempt 3, and 5.9% and 4.6% for the integration.
