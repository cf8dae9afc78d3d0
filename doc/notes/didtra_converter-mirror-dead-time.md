# Converter: mirror dead time took the contrast gain under its limit

The first cut met the contrast row at every corner but one, 27.4% at hot_low in the fast range against the specification's 30%. About 40% of Ts(15 fF) in the fast range was dead time before VL moved. The mirror's gate MD starts every conversion at VSS, and 24 units of W 1.5 um and L 4 um had to be charged by Q5's few tens of nA before the output units carried current. Contrast lowers only the Schmitt trigger's trip point, so it stretches the ramp of VL and not the dead time.

We shortened the mirror units and kept their count, W and the 15 to 9 ratio, so the gate charge fell with L. The contrast bench at hot_low in the fast range (runs on the schematic, two load units, before the leakage repair) gave:

| Mirror unit L | contrast_gain, fast range | contrast_gain, fine range | Ts(15 fF), fast range |
|---|---|---|---|
| 4 um | 27.8% | 46.2% | 16.1 us |
| 2 um | 36.9% | 50.7% | 11.8 us |
| 1 um | 43.8% | 52.7% | 9.7 us |

With L 1 um the ratio bench at hot_low gave a fine-to-fast ratio of 5.4, since the fixed delay no longer diluted the fine range's longer ramp. A third load unit on VL lengthened the fast range's ramp and brought the ratio back to 4.6 to 4.9 over the corners, with the fine bank unchanged at 18 units.

The smaller gate area raises the mirror's share of the mismatch. The kit's Vt mismatch gives about 1.2 mV for the pair of groups against 0.6 mV before, or about 3% of the conversion current in weak inversion. The mismatch goals had a margin of five to six times before the change, and the mismatch bench measures the result.

While VL floats at the start of TRANSFER it rises about 15 mV above VDD (ratio bench at tt), against about 40 mV with the long units. The step of the VL hold pfet's gate and the rise of MD couple into VL through gate-drain overlap before the output units conduct. The delay is the same in both ranges, and 15 mV forward-biases no junction.

## Mirror mismatch

L 1 um cut the mirror's gate area to a quarter, and the mismatch bench then showed it. On the extracted cell the goal mean(Ts15 - Ts80) - 3 (sigma15 + sigma80) fell to 0.39 us at slow in the fine range, with a sigma of Ts of 4.2% and 5.1% for the 15 fF and 80 fF cells, against 2.2 us with the longer units. The kit's Vt mismatch of 3.36 mV um gives about 1.2 mV between the 15 diode and 9 output units of 1.5 um^2 each, or about 4% of a subthreshold current at 0 C, which is most of that sigma. Dead time and mismatch trade against each other through the gate area, since both scale with it.

We took L 2 um, which halves the mismatch variance of the mirror. On the extracted cell the mismatch goals came out at 2.84 us (tt, fast range), 10.16 us (tt, fine), 2.88 us (slow, fast) and 7.61 us (slow, fine), and the contrast bench gave 39.6% at hot_low in the fast range, its worst corner. Ts(15 fF) in the fast range is 20.5 us at slow, under the limit of 25 us.

The longer dead time, which both ranges share, lowered the fine-to-fast ratio to 3.62 at hot_low, close to the specification's 3.5. The fine bank grew from 18 to 20 units, and the ratio bench on the extracted cell then gave 3.91 (hot_low) to 4.18 (slow).
