# DIDTRA cell: ports and phase lines

The cell decodes PRE, SE, HOLD and EN into the phase lines below with a few static CMOS gates, and every block is designed against this table. All lines swing from VSS to VDD.

## Phases

| Phase | PRE | SE | HOLD | Clocks | What happens |
|---|---|---|---|---|---|
| RESET | 1 | 0 | 0 | 10 | N1, N2 and G5 are pulled to VSS, N4 is held at VDD, the pair's drain switches are open so no DC path remains, VL is held at VDD, the mirror gate and VDDV are pulled to VSS |
| PRECHARGE | 1 | 1 | 0 | 40 | N3 and N4 are held at VDD, the drain switches close, the Cs plates rise, N1 and N2 charge through Q1 and Q2, Q5 auto-zeroes |
| SETTLE | 1 | 0 | 1 | 10 | SE falls (t0) and removes dQ from N1 and N2 while the pair's drains are disconnected from N3 and N4, so Cf settles into N1 through the finger's resistance |
| TRANSFER | 0 | 0 | 0 | 40 | N3 and N4 float, the pair reconnects and moves N4, G5 follows through Cc and Q5 feeds the mirror |
| CONVERT | 0 | 0 | 1 | to the end of the window | the switch between N4 and Cc opens, so G5 is frozen while VL falls to the trip point |

SETTLE replaces the one-clock RELEASE of the first plan. The finger's 500 kOhm keeps Cf out of N1 for tens of ns, while the pair decides within a few tens of ns of the charge step, so without it the pair could not tell 15 fF from 80 fF (see the note on the finger's lag).

## Phase lines

| Line | High in | Logic | Drives |
|---|---|---|---|
| RESET | RESET | pre and not SE and not HOLD | N1 and N2 resets, G5 reset |
| PRE | RESET, PRECHARGE, SETTLE | PRE or not EN | mirror gate reset, VDDV reset |
| PRE_B | TRANSFER, CONVERT | not pre | N4 pull-up (PMOS), VL hold (PMOS) |
| CHARGE_B | RESET, TRANSFER, CONVERT | not (pre and (SE or HOLD)) | N3 pull-up (PMOS) |
| ZERO | PRECHARGE, SETTLE | not CHARGE_B | Q5 diode switch (NMOS) |
| ZERO_B | RESET, TRANSFER, CONVERT | CHARGE_B | Q5 diode switch (PMOS) |
| SENSE | PRECHARGE | pre and not SETTLE, taken from the SETTLE line | Cs bottom plates |
| SETTLE | RESET, SETTLE, EN low | pre and not (SE and EN) | pair drain switches (PMOS) |
| DRAIN | TRANSFER, CONVERT until OUT rises | not pre and not ZERO and not OUT, taken from the ZERO line | Q5 drain switch |
| HOLD | CONVERT | not pre and HOLD | switch between N4 and Cc (PMOS) |
| FINE, FINE_B | fine range, fast range | FINE and its complement | load bank switch (transmission gate) |

SE and HOLD enter the logic gated by EN. With EN low the cell sits in RESET whatever PRE, SE and HOLD do, so OUT is low and no static path remains. The controller idles in RESET too, so an idle row draws only leakage.

Two pairs of edges are ordered by the logic itself rather than by gate depth. SENSE is decoded from the SETTLE line, so the charge packet leaves N1 and N2 only after the drain switches have opened. DRAIN is decoded from the ZERO line, so Q5's drain switch closes only after its diode switch has opened. The start-up bench prints both delays (settle_to_sense_ns and zero_to_drain_ns), which must be positive.

## Block ports

| Block | Ports, in order |
|---|---|
| didtra_precharge | VDD VSS N1 N2 N3 N4 RESET PRE_B CHARGE_B SENSE |
| didtra_transfer | VDD VSS N1 N2 N3 N4 SETTLE |
| didtra_converter | VDD VSS N4 VL RESET PRE PRE_B ZERO ZERO_B DRAIN HOLD FINE FINE_B |
| didtra_schmitt | VDD VSS VL PRE VDDV OUT |
| didtra_cell | VDD VSS PLATE PRE SE HOLD FINE EN VDDV OUT |

N1 is the plate node PLATE. The transfer block's dummy load on N3 copies the converter's load on N4 (the HOLD switch, Cc and the capacitance on G5).

## Timing

At 20 MHz SE falls (t0) 2.5 us after RESET starts, the pair's drains reconnect 0.5 us later and HOLD rises 2.5 us after t0. Ts runs from SE falling through VDD/2 at the cell to OUT rising through VDD/2, and the counter counts from the same clock edge.

## Layout

The cell is drawn in Magic by one script a block under `layout/`, from the kit's device generators and painted shapes, and `make layout` writes `build/layout/didtra_cell.gds`. The cell measures 60.6 um by 46.6 um (2824 um^2), against an aim of 50 um by 50 um. The MIM capacitors set most of that area, since each plate must keep 1.34 um from unrelated metal3.

| Part | Place | Size |
|---|---|---|
| didtra_transfer | right column, bottom | 26.6 um by 20.0 um |
| didtra_precharge | right column, upside down above the transfer block, so their VDD rails merge and N1 to N4 join directly | 26.6 um by 16.3 um |
| didtra_schmitt | left column, bottom | 17.5 um by 8.6 um |
| didtra_converter | left column, above the Schmitt | 28.6 um by 30.6 um |
| phase decode | left column, on the converter's top edge, where the converter takes its controls | 27.4 um by 6.0 um |

Matching follows the circuit:
- Q1 and Q2 share one centroid. Each is drawn as two halves of W 2 um in the row Q1a Q2a Q2b Q1b, the halves of each device mirror each other about the pair's centre line, and a shorted dummy closes each end. The gates of Q1 (N4) and Q2 (N3) run on two tracks of equal length with equal drops, and so do the two drains.
- N1 and N2 are mirror images of each other (Cs, Cx, the reset switches and their wiring). Cr sits beside Cx of N2, and a bare plate mirrors it over the N1 trunk.
- Cp1 of N3 and of N4, and the two drain switches, mirror each other. N4 runs from the pair to the converter in a channel between a VDD shield and the converter's VDD strap, and N3 carries a dummy wire of the same layer, width and length between two VSS shields, so both nodes see equal routing.
- The dummy of the converter's load on N3 copies the HOLD switch, Cc (same plate order) and the MIM on G5.
- The mirror is interdigitated in two rows of 12 units, with a shorted dummy at each end of each row.
- The load units and the fine bank are one array of equal 4 um MIM units on one VSS plate.
- Every sensitive node (N1 to N4, G5, VL, BANK, VDDV) is on a MIM's top plate.

Every port is labelled on metal in the top cell. PLATE leaves the top edge on metal4 from the top plate of Cx of N1, for the sensor plate above in top metal, and PRE, SE, HOLD, FINE and EN enter on metal2 at the top edge.

![didtra_cell layout](figures/didtra_cell_layout.png)

The figure is written by `make layout-png` (layout/render.py) from the cell's GDS.
