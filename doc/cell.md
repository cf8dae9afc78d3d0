# DIDTRA cell: ports and phase lines

The cell decodes PRE, SE, TRACK and EN into the phase lines below with a few static CMOS gates, and every block is designed against this table. All lines swing from VSS to VDD.

## Phases

A conversion runs six phases in a cyclic Gray code on PRE, SE and TRACK, so every boundary changes exactly one line.

| Phase | PRE | SE | TRACK | Clocks | What happens |
|---|---|---|---|---|---|
| RESET | 1 | 0 | 0 | 10 | N1, N2 and G5 are pulled to VSS, N4 is held at VDD, the pair's drain switches are open so no DC path remains, VL is held at VDD, the mirror gate and VDDV are pulled to VSS |
| PRECHARGE | 1 | 1 | 0 | 39 | N3 and N4 are held at VDD, the drain switches close, the Cs plates rise, N1 and N2 charge through Q1 and Q2, Q5 auto-zeroes |
| ISOLATE | 1 | 1 | 1 | 1 | the drain switches open while the Cs plates are still high and N3 and N4 are still held |
| SETTLE | 1 | 0 | 1 | 10 | SE falls (t0) and removes dQ from N1 and N2 while the pair's drains are disconnected from N3 and N4, so Cf settles into N1 through the finger's resistance |
| TRANSFER | 0 | 0 | 1 | 40 | N3 and N4 float, the pair reconnects and moves N4, G5 follows through Cc and Q5 feeds the mirror |
| CONVERT | 0 | 0 | 0 | to the end of the window | the switch between N4 and Cc opens, so G5 is frozen while VL falls to the trip point |

The controller drives PRE, SE and TRACK from separate registers, and across a row they arrive with skew and slow edges. With one line changing at each boundary, no skew can put a third code on a cell for a moment. The unused codes 010 and 011 decode as RESET, and EN low forces RESET whatever the code, so the abort and the finish, which move EN together with the lines, end in RESET in any order. The decode holds no state, since a latch would have no defined state when the supply ramps with EN and PRE high.

SETTLE replaces the one-clock RELEASE of the first plan. The finger's 500 kOhm keeps Cf out of N1 for tens of ns, while the pair decides within a few tens of ns of the charge step, so without it the pair could not tell 15 fF from 80 fF (see the note on the finger's lag). ISOLATE opens the drain switches one clock before SE falls, so the charge packet leaves N1 and N2 only once the pair is cut off.

## Phase lines

| Line | High in | Logic | Drives |
|---|---|---|---|
| RESET | RESET | not (ZERO or PRE_B or settle_or_transfer) | N1 and N2 resets, G5 reset |
| PRE | RESET, PRECHARGE, ISOLATE, SETTLE | not PRE_B | mirror gate reset, VDDV reset |
| PRE_B | TRANSFER, CONVERT | not (PRE or SE or not EN or ZERO) | N4 pull-up (PMOS), VL hold (PMOS) |
| CHARGE_B | RESET, TRANSFER, CONVERT | not (EN and PRE and (SE or TRACK)) | N3 pull-up (PMOS), Q5 diode switch (PMOS) |
| ZERO | PRECHARGE, ISOLATE, SETTLE | not CHARGE_B | Q5 diode switch (NMOS) |
| SENSE | PRECHARGE, ISOLATE | ZERO and SE | Cs bottom plates |
| SETTLE | RESET, ISOLATE, SETTLE | RESET or (PRE line and TRACK) | pair drain switches (PMOS) |
| DRAIN | TRANSFER, CONVERT until OUT rises | not (PRE line or ZERO or OUT) | Q5 drain switch |
| FREEZE | CONVERT | not (PRE line or TRACK) | switch between N4 and Cc (PMOS) |
| FINE, FINE_B | fine range, fast range | FINE and its complement | load bank switch (transmission gate) |

Every line is free of static hazards at each boundary of the sequence: each one that must hold its level across a boundary keeps a term whose inputs do not change there, so it cannot glitch whatever the edge rate or the thresholds of the gates. RESET needs a third term for this, settle_or_transfer (EN and TRACK and not SE, high in SETTLE and TRANSFER), which holds RESET low while PRE falls. Without it, ZERO falling and PRE_B rising race at SETTLE to TRANSFER, and a short RESET pulse would pull N1, N2 and G5 down in the middle of the transfer.

EN enters every gate that must take its RESET level with EN low (PRE_B, CHARGE_B, settle_or_transfer), and the others follow from those. With EN low the cell sits in RESET whatever PRE, SE and TRACK do, so OUT is low and no static path remains. The controller idles in RESET too, so an idle row draws only leakage.

The lines that change together at SETTLE to TRANSFER are ordered by the logic itself, since a slow PRE edge would otherwise order them by the gates' thresholds (see the note on the slow PRE edge). CHARGE_B releases N3 and lowers ZERO, PRE_B waits for ZERO before it releases N4, and the SETTLE line waits for the PRE line, the inverse of PRE_B, before it closes the pair's drain switches. DRAIN is decoded from the ZERO line and the PRE line, so Q5's drain switch closes only after its diode switch has opened and VL has been released. The start-up bench prints two delays of the lines' order (settle_to_sense_ns, from the drain switches opening to SENSE falling, and zero_to_drain_ns), which must be positive.

## Block ports

| Block | Ports, in order |
|---|---|
| didtra_precharge | VDD VSS N1 N2 N3 N4 RESET PRE_B CHARGE_B SENSE |
| didtra_transfer | VDD VSS N1 N2 N3 N4 SETTLE |
| didtra_converter | VDD VSS N4 VL RESET PRE PRE_B ZERO ZERO_B DRAIN FREEZE FINE FINE_B |
| didtra_schmitt | VDD VSS VL PRE VDDV OUT |
| didtra_cell | VDD VSS PLATE PRE SE TRACK FINE EN VDDV OUT |

N1 is the plate node PLATE. The transfer block's dummy load on N3 copies the converter's load on N4 (the FREEZE switch, Cc and the capacitance on G5).

## Timing

At 20 MHz TRACK rises 2.45 us after RESET starts and SE falls (t0) one clock later, 2.5 us after RESET starts. The pair's drains reconnect 0.5 us after t0, and TRACK falls 2.5 us after t0. ISOLATE takes its clock from PRECHARGE, so Q5's auto-zero still lasts 2.5 us from the start of PRECHARGE to the start of TRANSFER, as in the five-phase code, and Ts keeps its dependence on that time (see the note on the auto-zero time). Ts runs from SE falling through VDD/2 at the cell to OUT rising through VDD/2, and the counter counts from the same clock edge.

## Layout

The cell is drawn in Magic by one script a block under `layout/`, from the kit's device generators and painted shapes, and `make layout` writes `build/layout/didtra_cell.gds`. The cell measures 60.6 um by 46.6 um (2824 um^2), wider than the plan's pitch of 50.8 um (508 dpi). The MIM capacitors set most of that area, since each plate must keep 1.34 um from unrelated metal3.

| Part | Place | Size |
|---|---|---|
| didtra_transfer | right column, bottom | 26.6 um by 20.0 um |
| didtra_precharge | right column, upside down above the transfer block, so their VDD rails merge and N1 to N4 join directly | 26.6 um by 16.3 um |
| didtra_schmitt | left column, bottom | 17.5 um by 8.6 um |
| didtra_converter | left column, above the Schmitt | 28.6 um by 30.6 um |
| phase decode | left column, on the converter's top edge, where the converter takes its controls | 28.7 um by 6.0 um, one row of 15 gates |

Matching follows the circuit:
- Q1 and Q2 share one centroid. Each is drawn as two halves of W 2 um in the row Q1a Q2a Q2b Q1b, the halves of each device mirror each other about the pair's centre line, and a shorted dummy closes each end. The gates of Q1 (N4) and Q2 (N3) run on two tracks of equal length with equal drops, and so do the two drains.
- N1 and N2 are mirror images of each other (Cs, Cx, the reset switches and their wiring). Cr sits beside Cx of N2, and a bare plate mirrors it over the N1 trunk.
- Cp1 of N3 and of N4, and the two drain switches, mirror each other. N4 runs from the pair to the converter in a channel between a VDD shield and the converter's VDD strap, and N3 carries a dummy wire of the same layer, width and length between two VSS shields, so both nodes see equal routing.
- The dummy of the converter's load on N3 copies the FREEZE switch, Cc (same plate order) and the MIM on G5.
- The mirror is interdigitated in two rows of 12 units, with a shorted dummy at each end of each row.
- The load units and the fine bank are one array of equal 4 um MIM units on one VSS plate.
- Every sensitive node (N1 to N4, G5, VL, BANK, VDDV) is on a MIM's top plate.

Every port is labelled on metal in the top cell. PLATE leaves the top edge on metal4 from the top plate of Cx of N1, for the sensor plate above in top metal, and PRE, SE, TRACK, FINE and EN enter on metal2 at the top edge. In the decode, PRE, SE, TRACK and EN run on metal3 rails over the gates and drop to each gate that they drive, since the ten metal1 tracks are taken by the decoded lines. The rails keep 1.34 um from the converter's MIM plates below.

![didtra_cell layout](figures/didtra_cell_layout.png)

The figure is written by `make layout-png` (layout/render.py) from the cell's GDS.
