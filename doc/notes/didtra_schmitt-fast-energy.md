# Schmitt trigger: valley energy at the fast corner

The valley cell of a contrast row draws 1.35 pJ in the fine range at tt, but 12.1 pJ at the fast corner (ff, 1.98 V, 70 C). There the starving pfet sees 0.68 V of gate drive with a low threshold, so its starved current is about 170 nA instead of a few nanoamperes, and it flows for the 35 us that the valley cell waits after the ridges fire.

The specification holds energy at typical only, so no row fails. The row's energy at the fast corner should still count about 12 pJ for each valley cell in the fine range. A longer starving device would lower this current but would also lower it at the slow corner, where the trip is already slow.
