# Converter: mirror start-up charge

With 9 diode units and 9 output units of W 1 um and L 4 um, the fast range gave Ts of 21 us at tt and a fine-to-fast ratio of 2.95 with a unit ratio of 4.5.

The mirror's gate starts every conversion at VSS, and Q5's current must first charge the gates on MD before the output units carry their share. At 8 to 10 nA that took about 10 us, more than the whole fast-range budget, and the delay is the same in both ranges.

With the larger input drops Q5 now carries 36 to 73 nA over the corners, so the mirror can have more gate area for matching. It has 108 um^2 on MD (15 diode units and 3 output units of W 1.5 um and L 4 um). MD settles to within 5% of its converting level 1.5 to 2.4 us after DRAIN rises, the longest at slow and hot_low. This time adds to both ranges alike, so the load bank gives the fine range about 5.5 times the fast range's capacitance for a measured fine-to-fast ratio of 4.0 to 4.2. It also dilutes R in the fast range, which is 1.31 at hot_low against 1.32 in the fine range.
