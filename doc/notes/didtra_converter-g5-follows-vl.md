# Converter: G5 follows VL in CONVERT

While building the real-number model we found that G5 does not stay where HOLD leaves it. On the converter block bench at tt (extracted converter, N4 driven with the pair bench's own waveform, Schmitt block as the load), G5 fell by 2.6 mV for each volt that VL fell in the fast range, and by 12.9 mV per volt in the fine range. Over a fine-range ramp from VDD to the trip point that is about 12 mV, so Q5's current, which grows by e for about 51 mV of G5, is about 25% higher at the trip point than at the start of the ramp.

The cause is capacitive. With VL held by a source, G5 drifted by only 0.02 mV/us, the leakage that the note on the HOLD switch describes. With VL driven by linear ramps of 0.005 to 0.087 V/us, G5's fall less that leakage was proportional to VL's slope, 2.5 mV per volt in the fast range and 11.5 mV per volt in the fine range at every slope. The extraction couples G5 and X to VL by about 0.17 fF and to the fine bank by about 0.62 fF, and G5 has little fixed capacitance once HOLD has opened, since Cc then hangs from the floating X: mostly the 44 fF MIM and Q5's gate.

The model with and without the term at tt puts its effect at 10.5% of Ts(15 fF) in the fine range and 1.8% in the fast range, against a current that stayed frozen at HOLD. It comes from the layout, so every figure measured on the extracted cell already holds it. The model carries it as VL_TO_G5_FAST and VL_TO_G5_FINE, which bend VL's ramp. A shield between the bank's wiring and G5, or more fixed capacitance on G5 with a larger Cc to keep k, would remove most of it if the range ratio ever needs to be independent of it.
