# Schmitt trigger: VDDV step fired a waiting cell

In the first contrast runs a valley cell fired at the instant the three ridge cells fired, with VL still near 1.1 V, so its Ts came out shorter in the contrast row than in the plain row. The ridge outputs rose in about 1.5 ns and lifted VDDV by 1.2 V in that time. A run with a 2 ns step showed that the real kick on the waiting cell's OUT is about 0.16 V and does not fire it. The false firing came from the simulator stepping 20 ns across that edge, which landed the waiting cell's latch in the wrong state.

We slowed the OUT edge with a weak output pull-up (W 0.42, L 1), which gives 12 to 26 ns over the corners and halves VDDV's slew into the waiting cells. A strong output pull-down (W 1, L 0.15) holds an unfired OUT, and the kick on it is now 13 to 29 mV. The bench runs with Gear integration and a 10 ns maximum step. At tt a 2 ns step gives the same fast-range figures within 0.2% on gain and 3% on energy.
