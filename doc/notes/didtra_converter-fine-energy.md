# Converter: fine-range energy

With the input drops of the SETTLE sequence, the converter draws 3.7 pJ at tt from t0 to 1 us after VL trips in the fine range with the 15 fF drop, and 4.4 pJ at both 1.98 V corners. The target is well under 4 pJ.

The cause is Q5's current, which is now 36 to 73 nA over the corners against 8 to 10 nA before. The auto-zero still ends near 1.5 nA, but k dVo has grown from about 56 mV to about 150 mV. The supply charge is Q5's current times Ts, and the load bank and the mirror gain cannot change it once Ts is fixed. The fine range costs about 0.1 pJ per us of Ts at tt.

We set the fast range near the bottom of its window (8.9 us at tt) and the fine-to-fast ratio at 4.2 rather than 4.5 to limit the loss. Both remain inside their limits at every corner. A real fix must lower Q5's current. Scaling Cc and the MIM on G5 down together keeps k and lowers the auto-zero current in proportion, but it lightens N4, so the pair's drops and its dummy load on N3 must be measured again.

Q5 also kept drawing its current after VL tripped, until DRAIN fell at the next precharge. At tt a cell that fired in the fast range early in a CONVERT of 200 us drew about 18 pJ more. The cell now decodes DRAIN with OUT, so the drain switch opens when the cell fires and a fired cell draws no standing current.
