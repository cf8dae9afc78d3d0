# Schmitt trigger: slow trip of the starved cell

The contrast point sits where the starved pull-up current equals the sink current at low VL, and that current is only nanoamperes. The trip node must then charge to the switching point of the next stage with that current. In the first cut (one starving finger and a single L = 8 sink) this took several microseconds. In the fast range the valley cell fired only after VL had reached 0 V at tt, and at the slow corner it did not fire within 100 us in the fine range.

The cause is SKY130's pfet threshold of about 1 V. At VL near VDD/2 a narrow pfet gives only tens of nanoamperes, so the sink must be weak there, and a weak sink is far weaker still at the contrast point near 0.4 V. We split the sink into two parts. Two short input nfets set the contrast point with enough subthreshold current, and four L = 16 nfets in series with their gates on VDD degenerate them near VDD/2, which keeps the crossover current small there. Eight starving fingers raised the starved current (the cell now uses four, see the note on contrast in the cell), and the next stage has a weak pull-up and a strong pull-down, so it switches near Vtn with a small gate load on the trip node.

At the slow corner (ss, 1.62 V, 0 C) the fast range still misses. The gain is 83% against the 40% to 80% target (the specification's limit of 30% is met), because the valley cell fires only after VL reaches 0 V. The fine range gives 49% there. A larger starved current at the slow corner alone would need a VDDV lift that does not scale with VDD, which this node cannot give.
