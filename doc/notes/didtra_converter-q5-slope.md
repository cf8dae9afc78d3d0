# Converter: Q5 subthreshold slope

The first cut used Q5 at W 1 um and L 2 um with k of 0.5. At tt it gave R = Ts(90 mV)/Ts(112 mV) of 1.19 against about 1.35, and an auto-zero current of 3.5 nA against about 2 nA.

The cause is the slope of a small pfet_01v8 at a few nA. A DC sweep at Vsd of 0.8 V gave 57 mV per e-fold of current at 5 nA for W 1 L 2, and 40 to 42 mV for W/L of 16 to 20. Both the auto-zero current and ln R follow n Vt, so the plan's figures, which assume n of about 1.4, came out wrong by the same factor.

We widened Q5 to W 8 um, L 0.5 um, which runs it in deep weak inversion at tens of nA. The conversion still sees an effective n Vt of about 45 mV, so we also raised k from 0.5 to 0.62 by cutting the MIM from G5 to VDD to 24 fF (C_G5 about 37 fF with Q5's gate). With the input drops of 233 and 262 mV at tt, R = Ts(15 fF)/Ts(80 fF) is 1.36 at tt and 1.31 at ff, 1.62 V, 70 C in the fast range. The pair's dummy load on N3 must follow, since the converter loads N4 with 60 fF in series with about 37 fF.
