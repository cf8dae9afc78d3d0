# Slow TRACK edge in the fine range

The edge bench holds fast-range cells only, and in the fast range 20 ns edges move Ts(15 fF) by at most 1.64% (fast, in the run of `.ci/run` on commit daafb4c). In the fine range at the fast corner they move it by more than the project's own 2%. The datasheet and README had stated the 2% for both ranges.

We ran a copy of the edge deck on the extracted cell of the run on commit daafb4c, with FINE high, one conversion and one cell for each case, at a relative tolerance of 1e-4. Each 20 ns edge is a linear ramp from 0 to 100%, and each change is against a reference cell with 1 ns edges.

| Lines with 20 ns edges | Change of Ts(15 fF), fast | Change of Ts(15 fF), tt |
|---|---|---|
| PRE, SE and TRACK | -2.22% | -1.23% |
| PRE alone | +2.18% | +1.38% |
| SE alone | -0.26% | -0.31% |
| TRACK alone | -4.05% | -2.27% |

The reference cell's Ts(15 fF) was 42.1 us at fast and 60.0 us at tt.

## Cause

TRACK falling raises FREEZE through one gate and opens the PMOS switch between N4 and Cc. With 1 ns edges the switch's charge lifts G5 by 20.6 mV at fast as it opens. With a 20 ns TRACK edge G5 freezes 2.4 mV lower, and stays so through the conversion, so Q5 feeds the mirror more current and Ts is shorter. The slow PRE edge moves Ts the other way and cancels part of it. We did not trace why the same kind of G5 step weighs more in the fine range than in the fast range.

## Fix

We kept the circuit and limited the documents' 2% to the fast range, where the edge bench judges it. The datasheet and README say that 20 ns edges move Ts by more than 2% in the fine range at the fast corner.
