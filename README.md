# DIDTRA

DIDTRA is a dual-range capacitive sensing channel for a single-chip fingerprint sensor on SKY130 at 1.8 V. One row holds four sensing cells. Each cell turns the finger capacitance Cf (15 to 80 fF) on its sensor plate into a pulse width Ts, with little dependence on the plate's own parasitic Cp0, and a small controller counts Ts at 20 MHz. The defining circuit is the cross-coupled differential charge-transfer amplifier of "A Novel Sensor Cell Architecture and Sensing Circuit Scheme for Capacitive Fingerprint Sensors" (Section III-A). The cells share a contrast node VDDV, so ridge cells that fire first lengthen Ts of the valley cells still sensing (Section III-C of the same paper). Any cell that fires, ridge or valley, lifts VDDV and lengthens every cell still sensing, so in a uniform row the last cell to fire, which mismatch decides, is lengthened as a valley among ridges is.

```
          PRE  SE  TRACK  FINE  EN                     CLK 20 MHz
           |    |    |      |    |                          |
  PLATE0 --[ cell 0 ]-- OUT0 --> D-FF --+        +-----------------+
  PLATE1 --[ cell 1 ]-- OUT1 --> D-FF --+------> | didtra_control  | --> CODE0..3, OVERFLOW, DONE
  PLATE2 --[ cell 2 ]-- OUT2 --> D-FF --+        | sequencer,      | --> PRE, SE, TRACK, FINE, EN
  PLATE3 --[ cell 3 ]-- OUT3 --> D-FF --+        | 12-bit counter  |
           |_________VDDV__________|             +-----------------+

  cell: PLATE -> precharge and Cs injector -> transfer pair -(N4)-> converter -(VL)-> Schmitt -> OUT
```

## Design

| Block | Source | Contents |
|---|---|---|
| didtra_precharge | xschem/didtra_precharge.sch | pull-ups on N3 and N4, resets on N1 and N2, Cs on N1 and N2 driven by SENSE, Cr on N2, equal Cx on N1 and N2 |
| didtra_transfer | xschem/didtra_transfer.sch | the cross-coupled pair Q1 and Q2 with a drain switch each, Cp1 on N3 and N4, a dummy of the converter's input on N3 |
| didtra_converter | xschem/didtra_converter.sch | auto-zeroed PMOS Q5, Cc through the FREEZE switch, diode and drain switches, NMOS mirror, load bank on VL with its range transmission gate |
| didtra_schmitt | xschem/didtra_schmitt.sch | starved inverting trigger on VL with the N6 sink cut, Cv from OUT to VDDV and the VDDV reset |
| didtra_cell | xschem/didtra_cell.sch | the four blocks, the phase decode and the enable gating |
| didtra_cell layout | layout/didtra_cell.tcl and one script a block | the cell drawn in Magic, 60.6 um by 46.6 um (2824 um^2) |
| didtra_row | spice/didtra_row.spice | four cells sharing PRE, SE, TRACK, FINE, EN and VDDV |
| didtra_control | rtl/didtra_control.sv | sequencer, range latch, 12-bit counter, synchronisers, code capture |
| controller layout | flow/ | the controller through the stock OpenROAD flow on sky130hd |
| closed form and integration | model/didtra_model | equation 21 with unequal node capacitances, and the node equations integrated with scipy |
| real-number model | model/didtra_cell_model.sv | one cell in SystemVerilog, with its parameters from block runs |

Circuits use nfet_01v8, pfet_01v8 and cap_mim_m3_1 alone. Every device carries a short comment on its size in the schematic.

A conversion runs six phases in a cyclic Gray code on PRE, SE and TRACK, driven by the controller through 1 kOhm with real edges, so every boundary changes exactly one line and no skew across a row can put a third code on a cell. RESET clears the nodes with the pair's drain switches open, so no DC path remains. PRECHARGE charges N1 and N2 through the pair and auto-zeroes Q5. ISOLATE, one clock long, opens the pair's drain switches. SE falls at the start of SETTLE (t0), while the pair's drains are disconnected from N3 and N4, so the charge packet leaves N1 and N2 after Cf has settled through the finger's 500 kOhm. In TRANSFER the drains reconnect and the pair moves N4 by dVo, which grows with Cf, and G5 follows through Cc. TRACK then falls and freezes G5, and the mirror discharges VL until the Schmitt trigger fires, which also opens Q5's drain so a fired cell draws no standing current. Ts runs from SE falling to OUT rising, both through VDD/2 at the cell. The cell's phase lines and block ports are fixed in "DIDTRA cell: ports and phase lines".

SETTLE is a change to the first plan, which let the pair decide before Cf had reached N1, and ISOLATE a change to the five-phase code, whose two-line boundaries let edge skew pull N1, N2 and G5 down in mid-transfer. The design notes under doc/notes keep that failure and each other one met, with its cause and fix.

The cell is drawn in Magic, block by block, and the whole cell passes DRC in the kit's KLayout deck and Magic's full rules and matches its schematic in LVS. Its floorplan and matching are in "DIDTRA cell: ports and phase lines" (section Layout). Every bench of both configurations simulates the extracted cell, with the capacitance that Magic extracts.

## Results

The figures below come from the run of `.ci/run` on a clean clone of commit 76ecfd4 with ../shared beside it and an empty HOME, on 8 cores. In that run pytest passed (238 cases), and both `signoff run signoff/didtra.toml` (kind models) and `signoff run signoff/didtra_cell.toml` (kind analog) ended SIGNOFF PASS. Every row was met at every corner on the extracted cell, model_dvo included (4.34% at tt), and all five planted faults were caught. The drawn cell is DRC clean in both decks and matches its schematic in LVS in the same run. Every figure of the cell equals that of the earlier run on commit 0ea4924, whose row bench had stopped at its 30-minute time-out at slow in the fine range.

Margins of the binding rows on the extracted cell, worst corner against the limit, from the run on commit 76ecfd4, beside the five-phase cell's figures from the run on commit 85f208b:

| Row | Worst, six phases | Worst, five phases | Limit |
|---|---|---|---|
| ratio_fast | 1.3286 (hot_low) | 1.3272 (hot_low) | at least 1.25 |
| ratio_fine | 1.3371 (hot_low) | 1.3374 (hot_low) | at least 1.25 |
| ts15_fast | 20.35 us (slow) | 20.48 us (slow) | at most 25 us |
| fine_over_fast | 3.9095 (hot_low) to 4.1811 (slow) | 3.9099 (hot_low) to 4.1787 (slow) | 3.5 to 6 |
| cp0_shift | 4.00% (fast, fine range) | 4.05% (fast, fine range) | at most 5% |
| energy_fast, energy_fine | 5.2 pJ and 10.5 pJ (tt) | 5.5 pJ and 10.9 pJ (tt) | at most 40 pJ |
| contrast_gain | 39.66% (hot_low, fast range) | 39.63% (hot_low, fast range) | at least 30% |
| mismatch, mean(Ts15 - Ts80)/(sigma15 + sigma80), tt, fast and fine | 8.70 and 7.60 | 10.13 and 7.01 | at least 3 |
| mismatch, the same at slow, fast and fine | 6.73 and 5.75 | 7.98 and 5.31 | at least 3 |
| row_code_error | 0.75 LSB (tt) | 0.83 LSB (tt) | at most 2 LSB |
| row_code_step | 23 LSB (fast, fast range) | 22 LSB (fast, fast range) | at least 2 LSB |
| startup_error | 0.21% (slow) | 0.19% (slow) | at most 2% |
| edge_ts_change (the project's own row), fast range, 20 ns linear edges (0 to 100%), over 2% in the fine range at fast | 1.64% (fast) | not built | at most 2% |

Every row holds its limit. Three figures fell below the five-phase cell's own: the mismatch margin in the fast range (8.70 against 10.13 at tt, 6.73 against 7.98 at slow), and ratio_fine and the floor of fine_over_fast by 0.0003 and 0.0004. The mismatch bench run at tt with 300 samples on both decodes gives 8.79 on the six-phase cell against 8.92 in the fast range, and 7.02 against 7.04 in the fine range, with the same sigma of Ts(15 fF) on both (note on the six-phase mismatch). At tt the fall of the 30-sample figure comes from the draw of the samples. We did not run 300 samples at slow. The 1.5% that stays over 300 samples comes from the mean of Ts15 - Ts80, 4.23 us against 4.31 us.

The longest conversion in the run on commit 76ecfd4, a contrast-bench cell at slow in the fine range, ends 148 us after t0, inside the 4095-count window of 204.75 us. The start-up bench also prints the order of the phase lines on the extracted cell: SENSE falls 50.0 to 50.2 ns after SETTLE rises (one ISOLATE clock), and DRAIN rises 1.4 to 3.2 ns after ZERO falls, the shortest at fast and the longest at slow. A conversion after 1 ms idle in RESET differs from a back-to-back one by at most 0.01%, and the idle cell draws 0.11 to 0.40 nA.

Rows not met, and every row, cell and fault not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items of the pending list. The limits are the specification's, copied unchanged from the locked limits files.

## Use

Two commands do all the set-up on a fresh machine with the kit at `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make run` | simulates the row with its controller at tt for Cf of 15, 22, 40 and 80 fF and prints each cell's Ts in counts and its code, in both ranges |
| `make test` | builds the netlists, the cell's layout and the controller's co-simulation image, runs pytest, then `signoff run signoff/didtra.toml` and `signoff run signoff/didtra_cell.toml`, each whole |
| `make flow` | takes the controller through the stock OpenROAD flow and prints its worst slack and violations (`make flow-png` renders the routed figure) |
| `make model-params` | runs the model_ts bench at tt in both ranges and writes the real-number model's parameters for the logic bench (model/didtra_cell_tt.svh) |
| `make curves` | sweeps Cf from 10 to 100 fF in both ranges at tt, slow and fast on the extracted cell and records Ts in doc/data/ts_vs_cf.csv |
| `make record SIGNOFF=DIR` | copies the tables, values and mismatch samples of a whole signoff run of both configurations (in DIR) into doc/data |
| `make plots` | draws the datasheet's curves in doc/figures from doc/data (needs matplotlib) |
| `make layout` | draws the cell in Magic and writes build/layout/didtra_cell.gds (`make layout-NAME` draws one block alone, `make layout-png` renders the figure in doc/figures) |

`.ci/run` installs what the tests use (make, patch, numpy, scipy and pytest) and calls `make test`. The simulators (ngspice, xschem, Icarus), Magic, Yosys, OpenROAD with its flow scripts ($FLOW_HOME), KLayout and `signoff` come with the machine, and the script stops if one is missing. Only `make plots` needs matplotlib, and CI does not run it.

## Bench times

The benches of the cell end their transients once the last measured edge has passed (ngspice's `stop when`), and the row bench already stopped shortly after DONE. The row bench also runs with a relative tolerance of 3e-3, which took 45% off its fine-range run at tt and moved its codes by at most 0.8%.

Time of each bench in the run of `.ci/run` on commit 76ecfd4, as the file times of each run folder give it, with up to eight simulations at once on 8 cores:

| Bench | Runs | Longest run, min | All runs, min |
|---|---|---|---|
| ratio | 5 | 0.4 | 1.6 |
| cp0 | 10 | 0.5 | 3.0 |
| energy | 1 | 4.8 | 4.8 |
| mismatch | 60 | 0.3 | 14.9 |
| contrast | 10 | 3.4 | 15.6 |
| row | 11 | 13.3 | 67 |
| startup | 5 | 0.9 | 4.1 |
| disabled | 1 | 0.1 | 0.1 |
| edge | 5 | 1.4 | 6.6 |
| model_ts | 10 | 1.1 | 8.9 |
| ratio and cp0 of the drawn cell's configuration | 15 | 0.7 | 6.2 |

| Measure | Commit 85f208b | Commit 0ea4924 | Commit 76ecfd4 | Commit daafb4c |
|---|---|---|---|---|
| `signoff run signoff/didtra.toml`, wall time on 8 cores | 22.9 min | 60 min (spec 51, faults 8.7), stopped by the row's time-out | about 23 min (spec 18.4, faults 4.5) | 37.4 min (spec 31.8, faults 5.6) |
| the whole of `.ci/run` on a clean clone, 8 cores, empty HOME, wall time | 24.2 min | 64 min | 26.8 min | 42.5 min |
| the whole of `.ci/run`, CPU time (user and system) | 144 min | 416 min | 148 min | 236 min |

The three slowest benches are the row, the contrast and the mismatch benches. The row bench's fine-range run at slow took 13.3 minutes, and the row bench starts about 5 minutes into the spec group, after the ratio, cp0, energy, contrast and mismatch runs, so its fine-range runs set the group's wall time. The row bench's time-out is 60 minutes, twice the default. A second run of `.ci/run` on a clean clone of commit 14bf126, whose changes since 76ecfd4 are documents only, took 30.5 minutes, with 21.4 minutes for the spec group of the models configuration, so the whole run sits at its aim of 30 minutes and not safely under it.

Every simulation of the run on commit 0ea4924 took two to three times as long as in the run on 85f208b and in the run on 76ecfd4, which holds the same cell and benches, and its row bench at slow in the fine range outlasted the 30-minute default time-out. We did not find what slowed the machine in that run. Eight copies of one cell deck started at once on this machine each took as long as one run alone (12 to 14 s against 14 s), so eight simulations at once do not slow each other here, and the time-out leaves room for a slower machine. The run on commit daafb4c, whose changes since 76ecfd4 are documents only, was slow in the same way: most benches' longest runs took about twice as long, the row's fine-range run at slow 35.2 minutes against 13.3, and the CPU time grew with them. We did not find the cause of that either.

The CPU time misses the plan's aim of 100 minutes for the simulations, and `make run` misses its aim of 3 minutes. The row bench dominates both, and after it the contrast and mismatch benches. The row bench clocks four of the kit's flip-flops and the co-simulated controller at 20 MHz, so every clock edge is a breakpoint (about 570 time points a microsecond), and its fine-range runs last 70 to 150 us of simulated time. A clock from a sine through a buffer, which sets no breakpoints, made the co-simulation fail with a time reversal in Icarus, so the breakpoints stay. We tried three more ways on copies of the row deck at tt in the fast range:

- A sine clock on the flip-flops alone, with no controller, took 2,546 time points against 12,401 with the pulse clock. A clock made inside the controller's wrapper in Icarus, in step with that sine, gave time reversals in Icarus at the phase changes and wrong codes.
- ngspice's `xtrtol = 7`, which lifts the tolerance that ngspice lowers to 1 with XSPICE devices, ended in a time reversal in Icarus with the default solver.
- The KLU solver took 20% off the row deck with the same codes, but it moved Ts(80 fF) of a mismatch sample by 0.17% and made that run slower, so the benches keep ngspice's default solver.

The energy bench (4.8 min) runs two back-to-back conversions of two rows to the end of the second fine-range conversion. The contrast bench holds eight cells at a 10 ns step, which the shared VDDV needs (see the note on the VDDV kick). The `make run` time was taken before the mirror units grew to L 2 um and the fine bank to 20 units.

The row bench integrates with the trapezoidal rule and the others with Gear. We ran the row bench once each way at tt on the extracted cell, with the same tolerance, by `signoff sim` on a copy of the deck that differs only in its method, on the tree of commit 169fe59:

| Range | Codes, trapezoidal | Codes, Gear | Code error, trapezoidal | Code error, Gear | Run, trapezoidal | Run, Gear |
|---|---|---|---|---|---|---|
| fast | 441, 290, 261, 217 | 445, 293, 263, 218 | 0.83 LSB | 1.03 LSB | 1.8 min | 2.7 min |
| fine | 1769, 1164, 1045, 860 | 1784, 1174, 1053, 867 | 0.94 LSB | 0.99 LSB | 7.6 min | 10.4 min |

Gear lengthens every Ts by 0.5% to 0.9%, and the codes follow, so the code error stays under 2 LSB both ways, since code and Ts come from the same run. The trapezoidal rule stays, for a run about 30% shorter.

## Controller flow

The controller (rtl/didtra_control.sv) goes through the stock OpenROAD flow on sky130hd with `bash flow/run.sh` (or `make flow`), from RTL to a routed block under build/flow in about two minutes on 2 cores. The flow reads the SystemVerilog through Yosys's slang front end and repairs at two corners, ss at 100 C and 1.60 V and ff at -40 C and 1.95 V, under a 5% timing derate and a 0.2 ns hold margin. The clock is 50 ns (20 MHz). START, ENABLE, FINE_REQ and RST_N come from the host on CLK, and the asynchronous FIRED inputs have a 5 ns bound into their synchroniser. A fresh OpenROAD session then checks the final block for routing-rule and antenna violations and times both corners on the flow's extracted parasitics. The flow bench prints the results, and CI runs it.

In our run of `bash flow/run.sh` on commit 93d1fb4, with the six-phase sequencer, the routed block had 94 flip-flops, 342 combinational cells and 19 inverters, with 96 buffers and 140 tap cells, in 5,597 um^2 on a 107.8 um square die. It had no routing or antenna violation and a worst slack of 0.20 ns, a hold check between the two synchroniser stages at the fast corner. The worst setup slack was 4.38 ns, on the FIRED bound at the slow corner. Both corners use the flow's one nominal extraction. KLayout's DRC and LVS are not run on this block. `make flow-png` draws doc/figures/didtra_control_routed.png from the routed GDS.

## Closed-form model

`model/didtra_model` holds the closed form of equation 21 with unequal node capacitances, N1 = Cf + Cp0 + Cs + Cx and N2 = Cr + Cs + Cx, and a grid search that sizes Cx, Cs, Cr, Cp1 and the converter's k for the ratio rows and the Cp0 row together (`cd model && python3 -m didtra_model.sizing`). Applied to the circuit, the closed form takes gamma from it as C2/(C2 + Cp1), the exact result for equal nodes, which is the paper's 0.91 at Cp1 = Cp0/10. With alpha 1.5 and a slope factor of 1.4 the grid search picks Cx 250 fF, Cs 4 fF, Cr 8 fF, Cp1 74 fF and k 0.5 (gamma 0.78), and predicts R from 1.26 (hot_low) to 1.42 (cold_high) and a Cp0 move of at most 4.8% (cold_high).

The transistor pair does not follow it at those sizes. A Cs of 8 fF is below the smallest MIM capacitor, and a charge step of about 50 mV leaves the pair in weak inversion, where the sign of the signal changes with supply and temperature. The pair was resized on its block bench to a step of 0.4 to 0.55 V, and then on the cell benches for corner margin and on the extracted cell (notes on the corner margin and on the extraction). The cell now has Cs 53 fF, Cx 77 fF, Cr 35 fF, 249 fF of Cp1 on each of N3 and N4, and 44 fF on G5, which sets k near 0.45 with Q5's gate and the wiring.

`model/didtra_model/integration.py` integrates the node equations (equations 2 to 11) with the finger's 500 kOhm and the SETTLE phase. At alpha 1.5 and gamma 0.5, with Cp1 a tenth of Cp0, pytest holds it to equation 21 from Cf/Cp0 of 0.1 to 3 within (0.5 - 1/(alpha + 1)) (1 + Cf/Cp0)^-(alpha + 1) of dQ/Cp1, which means that the integration's effective gamma stays within 0.5 +- 0.1. Gamma cannot fall below 1/(alpha + 1) = 0.4, its value when I2 stays at I2(0) so that Q1's overdrive falls linearly to zero. It rises as Cf falls, to 1/(1 + Cp1/Cp0) = 0.91 at Cf = 0, and the paper finds that the two curves part below Cf/Cp0 of 0.1. There the test checks that they do part.

The model_dvo bench holds equation 21 against the extracted cell at tt, with C1, C2 and Cp1 measured by charge injection on the cell, alpha from a DC sweep of the pair's own devices and gamma as C2/(C2 + Cp1) from the measured capacitances. Neither alpha nor gamma is fitted to dVo. The bench prints equation 21 with the paper's gamma of 0.5 beside it (paper_gamma_error_pct). The pair, sized for strong inversion, runs near balance (C1/C2 - 1 of 0.03 to 0.27, since Cr offsets Cp0) with Cp1 1.35 times C2, whereas the paper assumes Cp1 far below Cp0. On the extracted six-phase cell at tt gamma from the circuit is 0.425 and alpha 1.82, and the closed form agrees with the cell within 4.8%, against 13.3% with the paper's gamma. The integration with the same measured figures agrees within 6.0%, so strong inversion itself is not the main cause. The note on the closed form against the extracted cell keeps the decision and the attempts that led to it.

## Phase edges

The edge bench (`benches/edge.sp`) holds six cells of the extracted cell at 15 fF in the fast range, each with its own drivers through 1 kOhm, and runs two conversions with a finish and an idle between them. A reference cell has 1 ns edges. One cell has 20 ns edges on PRE, SE, TRACK and EN at every boundary of both conversions. These edges are linear ramps from 0 to 100%, so they are faster than an edge of 20 ns read from 10 to 90%. Two cells see the finish with EN 2 ns early and 2 ns late against the lines, and two see an abort in TRANSFER (001 straight to the idle code 100, so PRE and TRACK move on one edge) with EN 2 ns early and late. Each prints its change of Ts against the reference's same conversion, read from the SE and OUT pins alone, and ts_change_pct is the largest. The deck runs at a relative tolerance of 1e-4, since at 1e-3 the slow-edge figure moved by up to 2.6 points. The row edge_ts_change, at most 2% at every corner, is the project's own and stands in `signoff/didtra.toml` beside the specification's rows. It holds in the fast range only. The bench has no fine-range cell, and in the fine range at the fast corner 20 ns edges move Ts by more than 2% (see the note on the slow TRACK edge).

## Real-number model

`model/didtra_cell_model.sv` is a real-number model of one cell for Icarus. It takes the pins PRE, SE, TRACK, FINE and EN, the finger capacitance CF in fF and the row's VDDV as inputs, and gives OUT and the cell's own step on VDDV (KICK), so a row is four models with VDDV the sum of their kicks. It decodes the six phases as the cell does, with the unused codes 010 and 011 and EN low as RESET, and starts a conversion at TRANSFER only after RESET, PRECHARGE, ISOLATE and SETTLE in that order. At TRANSFER it takes N4's drop for CF, turns it into Q5's current through G5, and waits for the mirror's start-up charge. It then ramps VL down at the range's load, bent by G5 following VL (see the note on that coupling). OUT rises one Schmitt delay after VL crosses a trip point that falls as cells of the row fire.

The model_ts bench (`benches/model_ts.py`) measures every parameter at the corner of its run on the extracted blocks, which signoff extracts as cells of their own. It runs the pair with the converter on N4 at 15, 40 and 80 fF, the converter driven by the pair's own N4 waveform and loaded by the Schmitt block, a row of Schmitt blocks for VDDV's step, and the Schmitt block on ramps of both ranges' slopes at four VDDV levels. It then compares the model's Ts(15 fF) with the extracted cell's. In the run of `.ci/run` on commit 85f208b the model agreed with the extracted cell within 1.2% to 2.7% at every corner and range (the worst at fast in the fine range), always a little early, and each run took about one CPU minute. The block decks drive the six-phase code's decoded lines, with FREEZE on the converter. On the extracted six-phase cell at tt the model agreed within 1.3% in the fast range and 1.5% in the fine range, again a little early. `make model-params` writes `model/didtra_cell_tt.svh` from both tt runs for the logic bench.

## Logic bench

`benches/logic.sv` holds the controller, four real-number cells with the tt parameters, the row's four flip-flops and VDDV. It checks every code against the model's own Ts (the count of the first clock edge after OUT rises), in both ranges, the contrast case (a valley cell's code grows with three ridges), a cell that never fires (4095 with OVERFLOW, the others unchanged), ENABLE falling and rising in each of the six phases, a back-to-back conversion after those cases, and a reset in the middle of a conversion. At every clock edge with EN high on both sides it checks that PRE, SE and TRACK change in one line at most and only to the next code of 100, 110, 111, 101, 001, 000, and each conversion must run that whole sequence. At an abort or a finish EN must fall on the same edge as the lines or earlier. The reset test counts unknown bits on every output of the controller and the cells at time zero, in reset and after it, and again around the mid-conversion reset. The flip-flops between OUT and FIRED have no reset, as the kit's, so they are left out of that count. The logic bench prints failures and reset_unknowns (344 checks, 0 failures and 0 unknowns in our run of `signoff sim signoff/didtra.toml logic` on commit 3a21308). The controller's own bench (tests/rtl) still runs in pytest with its cases at counts 4093 to 4096, and checks the six phases and their clocks (10, 40, 1, 10, 40 and the rest of the window).

## Measurement tests

The measurement lines that the benches write themselves are tested in pytest on known-answer stand-ins under tests/cases, which replace the cell and keep the bench's own lines:
- The energy bench's integration gets a stand-in that charges its plate from VDD with 100 times the plate's current, and a load on TRACK. It must read 100 (Cp0 + Cf) VDD^2 plus the TRACK driver's C VDD^2 within 3%, with the largest cell first in one row and last in the other. The bench's 10 ns step integrates the 110 ns charging edges about 1% high, and 1 ns steps bring that to 0.2%.
- The row bench's read-out gets cells whose OUT rises a set time after SE falls, with the real co-simulated controller and XSPICE flip-flops. Each code must equal its count rounded up, the code error must equal the largest fraction left over (a different cell in each range), and the least code step must come out at either end of the row.
- The edge bench's read-out gets cells that charge their plate at a set current from SE falling and fire at a set level once PRE is low. Known plate capacitances give known signed Ts changes for each case, the worst must be picked whichever case holds it, a cell that never fires must give 100%, and a missing cell must fail.
- The ngspice runner of the command benches, the model_dvo and model_ts measurements (all three in `benches/didtra_bench`) and the flow's report reader have tests of their own, each with a known answer and a missing or garbled input that must fail.

## Planted faults

| Fault | Kind | Caught by |
|---|---|---|
| Q2's gate on N4, in the schematic and the layout | circuit | ratio_fast |
| the FREEZE line's gate on PRE_B in place of TRACK, in the schematic and the layout | circuit, moves the model's figure | model_ts15 (at tt the cell's Ts(15 fF) falls by 28% in the fast range and 36% in the fine range in the ratio bench, and the ratio rows still hold) |
| the via from Q1's gate to N4 left out | layout | LVS of the drawn cell |
| the code capture without its guard on cells already seen | logic | logic_failures |
| the controller going from PRECHARGE straight to SETTLE, skipping ISOLATE | logic | logic_failures (in our run of the logic bench on a patched copy of commit 93d1fb4, 86 failures, 22 of them from the check of the phase code) |
