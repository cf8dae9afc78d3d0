# Transfer pair decided before the finger capacitance arrived

In the first cut the charge packet left N1 and N2 at t0 while N3 and N4 floated, as the plan had it. On the pair bench (precharge and transfer blocks, plate with Cf through 500 kOhm beside Cp0) dVo differed by only 1.6 mV between Cf of 15 fF and 80 fF at tt, while a Cp0 step of 6 fF moved it by 2.9 mV. That is R of about 1.02. The same deck with the finger resistance at 1 Ohm gave 23.3 mV and a Cp0 move of 2.9 mV.

## Cause

At the end of PRECHARGE Q1 and Q2 creep in weak inversion, and the charge step raises their current by orders of magnitude, so most of the transfer is over within a few tens of ns. The finger's time constant is 40 ns at 80 fF. During the decision N1 therefore carried Cp0, Cs and Cx but not Cf, and the step on N1 was the same for every Cf. Cf joined later and only fed charge back into N1, which Q1 could not take back, while Cp0 acted at once.

A charge packet removed slowly instead (SENSE falling over 0.1 to 1 us) keeps the pair in its quasi-static regime, where each source follower delivers charge in proportion to its own node capacitance. The sign of the signal then reverses (dVo80 - dVo15 of -7.8 mV with a 1 us fall), which the PMOS converter would turn into R below 1. A small packet (Cs of 9.2 fF) behaves the same way.

## Fix

We added a SETTLE phase of 10 clocks between PRECHARGE and TRANSFER, and a switch in series with each of Q1 and Q2. SE falls at the start of SETTLE while N3 and N4 are still held at VDD and the switches are open, so N1 and N2 take their full steps with Cf settled. At the end of SETTLE the pull-ups release N3 and N4 and the switches close, and the pair sees the whole step at once. The switches first sat in the sources and now sit in the drains (see the note on the source switches' offset). The controller drives SETTLE as PRE high, SE low and HOLD high, a code that was unused.

With the step now taken with Cf in place, we resized the pair for the corners. Small steps left the pair in weak inversion, where the signal changes sign with VDD and temperature. A sweep at tt, hot_low and cold_high of Cs, Cx and Cp1 found that a step of about 0.4 V (Cs of 53 fF on Cx of 133 fF, with 249 fF of MIM on each of N3 and N4) puts the pair in strong inversion, where dVo80 - dVo15 spreads only 1.5 to 1 over the corners and the Cp0 move stays near 9% of the signal, the floor that a linear curve gives. The pair bench then gives 239 and 272 mV at tt for 15 and 80 fF, and a Cp0 move of 2.9 mV.
