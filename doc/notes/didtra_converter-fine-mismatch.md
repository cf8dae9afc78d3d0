# Converter: fine-range mismatch

A run of 16 seeds of the block bench at tt with the kit's mismatch models first gave a sigma of ln Ts of 2.9% and 2.2% in the fast range, and 5.0% and 4.4% in the fine range. The architecture's budget for the converter is 2% for the mirror and 1.5% for k, about 2.5% in all.

The fine range then used only 2 output units (4 um^2) against 12 um^2 of diode. The kit gives nfet_01v8 a Vt mismatch of 3.36 mV um, so the fine ratio alone had a sigma near 2 mV, or about 5% of current in weak inversion.

We now select the range in the load bank instead. A pfet on FINE_B adds 11 MIM units on VL in the fine range, and both ranges use the whole mirror of 15 diode units and 3 output units (W 1.5 um, L 4 um, 18 um^2 of output against 90 um^2 of diode). That predicts a mirror share of about 0.9 mV, or 2.2% of current. A run of 16 fixed seeds at tt gave a sigma of ln Ts of 1.5% and 1.3% in the fast range for the 15 fF and 80 fF drops, and 3.0% and 2.2% in the fine range. The fast range looks better only because the mirror's start-up adds a fixed 2 us or so to its 9 us.

In the cell the mirror later grew to 9 output units and the bank to 18 units, and the bank's switch became a transmission gate (FINE on the nfet, FINE_B on the pfet). The pfet alone stopped conducting once VL fell below its threshold of about 1 V, so the bank fell away near the trip point and VL's fall steepened there.
