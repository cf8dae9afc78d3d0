# Auto-zero time lengthened by ISOLATE

With ISOLATE added as a clock of its own after 40 clocks of PRECHARGE, Q5 auto-zeroed for 2.55 us instead of 2.5 us, from the start of PRECHARGE to the start of TRANSFER. On the extracted cell Ts(15 fF) grew by 1.6% at tt, and the largest Cp0 move at the fast corner rose from 3.83% to 4.04% in the fast range (cp0 bench), and to 4.11% once the decode ordered its lines at SETTLE to TRANSFER. The specification allows 5%, but the move had been at most 4.05% at every corner.

## Cause

Diode-connected, Q5's current decays as (C_G5 + Cc) nVt/t while it charges G5, so the current at the end of the auto-zero falls in proportion to its length. A longer auto-zero starts each conversion with less current, and the fixed parts of Ts (the mirror's start-up and the Schmitt delay) take a smaller share of it, which makes Ts slightly more sensitive to the charge on N1.

## Fix

ISOLATE takes its clock from PRECHARGE, which now lasts 39 clocks, so RESET, PRECHARGE and ISOLATE span 50 clocks as before and t0 falls 2.5 us after RESET starts. The auto-zero is 2.5 us again. With this timing the cp0 bench at the fast corner gave 3.90% in the fast range and 4.00% in the fine range on the extracted cell, with the new decode. The plan's table of phases gives PRECHARGE 40 clocks, and "DIDTRA cell: ports and phase lines" records the 39 that the controller uses.
