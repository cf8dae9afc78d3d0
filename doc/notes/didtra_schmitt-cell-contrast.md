# Schmitt trigger: contrast in the cell fell below the limit

The Schmitt block bench gave a contrast gain of 43% to 54% with straight VL ramps. In the contrast bench of the whole cell at tt the fine range gave 29.9%, just under the specification's 30%, and the fast range 32.7%.

In the cell VL is not a straight ramp from t0. Ts includes the 0.5 us of SETTLE and about 2 us of mirror start-up before VL moves, which do not stretch with the trip point, and VL's fall steepens below about 0.6 V in the starved cell. Both shrink the relative growth of Ts for the same drop of the trip point.

We cut the starving pfets from eight fingers to four, so a raised VDDV starves the pull-up harder and the trip point falls further. In a copy of the cell netlist the contrast bench then gave 34.8% (fine) and 47.5% (fast) at tt, 56% and 197% at slow, and 63% and 49% at fast. Two fingers gave 42% at tt but 566% in the fast range at slow, where the valley cell fires only once VL nears VSS. The slow corner's fast range stays far above the plan's 40% to 80% target with four fingers too. The specification sets no upper limit, and the longest conversion stays inside the count window.

After the pair's switches moved to the drains and the load bank got its transmission gate, the whole signoff run met the row at every corner but one: 27.4% at hot_low in the fast range, where the lift of VDDV (about 0.65 VDD) leaves the starving pfets only 0.57 V below VDD. Three fingers instead of four gave 30.3% there in a copy of the cell netlist, 49.9% in the fine range at hot_low, 54.6% in the fine range at tt and 279% in the fast range at slow. We kept four fingers, since a margin of 0.3% is within the bench's step-size error, and the row stays in the pending list. The fixed delay of SETTLE and the mirror's start-up, which does not stretch with the trip point, is the next lever in the fast range.
