# Transfer pair: source switches undid the offset cancellation

The first SETTLE design put an NMOS switch (W 1, L 0.15) between the source of each of Q1 and Q2 and N1 or N2. Every corner met the ratio, Cp0, contrast, energy and row figures, but the mismatch bench gave sigma of Ts(15 fF) of 0.85 us on a mean of 9 us (9%) at tt in the fast range and 11% in the fine range. The goals mean(Ts15 - Ts80) - 3 (sigma15 + sigma80) came out between -1.1 and -20.7 us.

## Cause

N1 and N2 precharge through the pair, so each settles one threshold below VDD and the pair's own threshold offset cancels in the transfer. With a switch in the source, N1 sits near 1.16 V at the end of PRECHARGE and the switch, with its gate at VDD and its body effect, runs out of overdrive before Q1 does. The precharge level then followed the switch's threshold, whose random offset is about 13 mV at that size, while the transfer was still cut off by Q1. In 16 samples at tt the difference of the N1 and N2 precharge levels spread by about 20 mV and dVo by 11 mV, against a signal of 33 mV between 15 and 80 fF.

## Fix

We moved the switches to the drains, as PMOS devices (W 1, L 0.15) between the drains of Q1 and Q2 and N3 and N4, gated by a SETTLE line. With a gate at VSS and a source near VDD they leave the precharge level to Q1 and Q2. The same 16 samples then gave sigma of dVo of 0.8 mV and sigma of Ts(15 fF) of 1.8% at tt. The drain switches also raised the ratio at every corner, with a spread of only 1.25 to 1 in ln R, and the Cp0 move at tt grew to 6.2%. We lowered the converter's k from 0.62 to about 0.43 with a larger MIM on G5 (and on its dummy on N3), and raised the mirror's gain from 3/15 to 9/15 to keep Ts in its window.
