# Converter: HOLD switch leakage at 70 C

With the HOLD switch at W 0.42 um and L 0.15 um, the simulation at ff, 1.62 V and 70 C showed 9 pA flowing from X to N4 after HOLD rose. The switch is off with its gate only about 0.1 V above its source, so it leaks like a 1 GOhm resistor, and X followed N4 with a time constant of about 30 us. G5 fell by 7 mV within 35 us, which is most of what HOLD is there to stop.

A longer channel cuts the leakage but injects more charge into X when HOLD rises. X rose by 10 mV at L 0.15 um, 15 mV at 0.25 um, 19 mV at 0.35 um and 51 mV at 1 um. We chose L 0.25 um, which leaks 0.2 pA. The pair's dummy switch on N3 must use the same length.

The G5 reset device is a single nfet of W 0.42 um and L 4 um. It leaks about 1 pA at 70 C. In the block bench G5 moves by 0.4 to 0.6 mV in the 20 us after HOLD at tt, slow, hot_low and cold_high, and by 1.3 mV at ff, 1.98 V, 70 C, which changes the conversion current by about 2.5%.
