# Drain switches closed onto held drains on a slow PRE edge

The first six-phase decode changed one line at each boundary, but the edge bench still moved Ts(15 fF) in the fast range by up to 6.9% (tt) when every phase line had 20 ns edges instead of 1 ns, against 2% allowed. The abort and finish cases moved it by less than 0.001%. Driving PRE alone with 20 ns edges gave -3.4% at tt on the schematic, and SE and TRACK alone gave -0.18% and under 0.001%.

## Cause

At SETTLE to TRANSFER the fall of PRE releases the pull-ups on N3 (CHARGE_B) and N4 (PRE_B) and closes the pair's drain switches (SETTLE). The three lines came from three gates that each took PRE directly, so their order rested on the gates' switching thresholds, which a slow PRE edge spreads over several ns. The AOI that drives SETTLE switched first, so for a few ns the pair conducted from N3 and N4 while both were still held at VDD, and fed charge into N1 and N2 after the packet had been taken. With 1 ns edges the same race is over in a fraction of a ns.

## Fix

We ordered the three lines by logic. PRE_B became a NOR of PRE, SE, EN low and ZERO, so N4 is released only once ZERO has fallen, which follows CHARGE_B and N3's release. The SETTLE line now takes the PRE line, the inverse of PRE_B, in place of PRE, so the drain switches close only after both pull-ups have let go, whatever the edge rate. The decode grew by two gate columns for the fourth input of PRE_B and by one more to keep FREEZE's contacts on one side of the row, so it is 28.7 um long and still fits above the converter. On the extracted cell the 20 ns case then moved Ts by 0.43% at tt and 0.20% at slow (edge bench).
