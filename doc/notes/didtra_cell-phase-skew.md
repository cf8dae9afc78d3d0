# Phase lines upset by edge skew across the row

The five-phase code changed two of PRE, SE and HOLD at three of its boundaries, and RESET (100) lay one line away from both PRECHARGE (110) and SETTLE (101). The controller drives the three lines from separate registers, and across a row they arrive with skew and with edges slowed by the wiring. On the extracted cell at tt in the fast range at 15 fF, HOLD falling 1 ns before PRE at SETTLE to TRANSFER put 1.61 V on the RESET line, pulled N1, N2 and G5 down in the middle of the transfer, and moved dVo from 181 mV to 301 mV. An 80 fF cell gives 215 mV. SE falling 2 ns before HOLD rose moved dVo by 33 mV, the whole 15 to 80 fF signal. No bench showed it, because every bench drove the lines with the same 1 ns edges at the same instant.

## Cause

A code of five phases cannot change one line at every boundary, since each change of one line flips the parity of the code and five changes cannot return to the start. Wherever two lines change together, the cell passes through a third code for as long as the skew lasts, and the decode acts on it.

## Fix

We added a sixth phase, ISOLATE (111, one clock), and made the sequence a cyclic Gray code on PRE, SE and TRACK: RESET 100, PRECHARGE 110, ISOLATE 111, SETTLE 101, TRANSFER 001, CONVERT 000. TRACK replaces HOLD and is high from ISOLATE to the end of TRANSFER, so its fall freezes G5. The decode has no state element. Every decoded line keeps a term on steady inputs across each boundary, so no line can glitch whatever the edge rate. RESET needed a third term for this (settle_or_transfer, high in SETTLE and TRANSFER), which holds it low while PRE falls. The unused codes 010 and 011 and EN low decode as RESET.

The edge bench drives every boundary with 20 ns edges and moves EN 2 ns early and late at an abort and a finish, against a reference cell in the same deck, at five corners. The logic bench checks that every boundary of the controller at which EN stays high changes exactly one line.
