# DIDTRA

DIDTRA is a dual-range capacitive sensing channel for a single-chip fingerprint sensor on SKY130 at 1.8 V. One row holds four sensing cells. Each cell turns the finger capacitance Cf (15 to 80 fF) on its sensor plate into a pulse width Ts, with little dependence on the plate's own parasitic Cp0, and a small controller counts Ts at 20 MHz. The defining circuit is the cross-coupled differential charge-transfer amplifier of "A Novel Sensor Cell Architecture and Sensing Circuit Scheme for Capacitive Fingerprint Sensors" (Section III-A). The cells share a contrast node VDDV, so ridge cells that fire first lengthen Ts of the valley cells still sensing (Section III-C of the same paper).

```
          PRE  SE  HOLD  FINE  EN                      CLK 20 MHz
           |    |    |     |    |                           |
  PLATE0 --[ cell 0 ]-- OUT0 --> D-FF --+        +-----------------+
  PLATE1 --[ cell 1 ]-- OUT1 --> D-FF --+------> | didtra_control  | --> CODE0..3, OVERFLOW, DONE
  PLATE2 --[ cell 2 ]-- OUT2 --> D-FF --+        | sequencer,      | --> PRE, SE, HOLD, FINE, EN
  PLATE3 --[ cell 3 ]-- OUT3 --> D-FF --+        | 12-bit counter  |
           |_________VDDV__________|             +-----------------+

  cell: PLATE -> precharge and Cs injector -> transfer pair -(N4)-> converter -(VL)-> Schmitt -> OUT
```

## Design

| Block | Source | Contents |
|---|---|---|
| didtra_precharge | xschem/didtra_precharge.sch | pull-ups on N3 and N4, resets on N1 and N2, Cs on N1 and N2 driven by SENSE, Cr on N2, equal Cx on N1 and N2 |
| didtra_transfer | xschem/didtra_transfer.sch | the cross-coupled pair Q1 and Q2 with a drain switch each, Cp1 on N3 and N4, a dummy of the converter's input on N3 |
| didtra_converter | xschem/didtra_converter.sch | auto-zeroed PMOS Q5, Cc through the HOLD switch, diode and drain switches, NMOS mirror, load bank on VL with its range transmission gate |
| didtra_schmitt | xschem/didtra_schmitt.sch | starved inverting trigger on VL with the N6 sink cut, Cv from OUT to VDDV and the VDDV reset |
| didtra_cell | xschem/didtra_cell.sch | the four blocks, the phase decode and the enable gating, estimated wire loads (cw_*) |
| didtra_row | spice/didtra_row.spice | four cells sharing PRE, SE, HOLD, FINE, EN and VDDV |
| didtra_control | rtl/didtra_control.sv | sequencer, range latch, 12-bit counter, synchronisers, code capture |

Circuits use nfet_01v8, pfet_01v8 and cap_mim_m3_1 alone. Every device carries a short comment on its size in the schematic.

A conversion runs five phases, driven by the controller through 1 kOhm with real edges. RESET clears the nodes. PRECHARGE charges N1 and N2 through the pair and auto-zeroes Q5. SE falls at the start of SETTLE (t0), while the pair's drains are disconnected from N3 and N4, so the charge packet leaves N1 and N2 after Cf has settled through the finger's 500 kOhm. In TRANSFER the drains reconnect and the pair moves N4 by dVo, which grows with Cf, and G5 follows through Cc. HOLD then freezes G5, and the mirror discharges VL until the Schmitt trigger fires, which also opens Q5's drain so a fired cell draws no standing current. Ts runs from SE falling to OUT rising, both through VDD/2 at the cell. The cell's phase lines and block ports are fixed in "DIDTRA cell: ports and phase lines".

SETTLE is a change to the first plan, which let the pair decide before Cf had reached N1. The design notes under doc/notes keep that failure and each other one met, with its cause and fix.

## Results

Figures from `signoff run signoff/didtra.toml` on the schematic netlists that `make netlists` writes from the xschem sources (with estimated wire loads, no extraction). Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C), fast (ff, 1.98 V, 70 C), hot_low (ff, 1.62 V, 70 C) and cold_high (ss, 1.98 V, 0 C).

The table is spec/table.md of that run, the run of the commit that added this text, on the schematic at every corner that a row names. The Where column names the corner of the worst figure.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ts(15 fF)/Ts(80 fF), fast range, extracted cell | at least 1.25 | 1.3148 |  | hot_low | 1.3148 | 1.4418 | met on the schematic |
| Ts(15 fF)/Ts(80 fF), fine range, extracted cell | at least 1.25 | 1.3468 |  | hot_low | 1.3468 | 1.4899 | met on the schematic |
| Ts(15 fF), fast range | at most 25 | 16.312 | us | slow | 11.768 | 16.312 | met on the schematic |
| Ts(15 fF) fine range over fast range | at least 3.5, at most 6 | 3.8637 |  | fast | 3.8637 | 4.2768 | met on the schematic |
| largest Ts move for Cp0 steps of -20% and +20%, Cf 15 and 80 fF, extracted cell | at most 5 | 4.6947 | % | fast fine=1 | 3.1709 | 4.6947 | met on the schematic |
| energy per cell per conversion, fast range, largest cell of a row at 80, 80, 80 and 15 fF | at most 40 | 3.4798 | pJ | tt | 3.4798 | 3.4798 | met on the schematic |
| energy per cell per conversion, fine range, largest cell of a row at 80, 80, 80 and 15 fF | at most 40 | 6.5593 | pJ | tt | 6.5593 | 6.5593 | met on the schematic |
| growth of a 15 fF cell's Ts with three 80 fF neighbours firing first | at least 30 | 27.379 | % | hot_low fine=0 | 27.379 | 172.38 | missed on the schematic |
| mean of Ts(15 fF) - Ts(80 fF), fast range, feeds goal mismatch_tt_fast | no limit | 3.8477 | us | tt, mean of 30 samples | 3.8477 | 3.8477 | measured on the schematic (stretch) |
| sigma of Ts(15 fF), fast range, feeds goal mismatch_tt_fast | no limit | 0.12997 | us | tt, sigma of 30 samples | 0.12997 | 0.12997 | measured on the schematic (stretch) |
| sigma of Ts(80 fF), fast range, feeds goal mismatch_tt_fast | no limit | 0.090624 | us | tt, sigma of 30 samples | 0.090624 | 0.090624 | measured on the schematic (stretch) |
| mean of Ts(15 fF) - Ts(80 fF), fine range, feeds goal mismatch_tt_fine | no limit | 17.31 | us | tt, mean of 30 samples | 17.31 | 17.31 | measured on the schematic (stretch) |
| sigma of Ts(15 fF), fine range, feeds goal mismatch_tt_fine | no limit | 0.88389 | us | tt, sigma of 30 samples | 0.88389 | 0.88389 | measured on the schematic (stretch) |
| sigma of Ts(80 fF), fine range, feeds goal mismatch_tt_fine | no limit | 0.6605 | us | tt, sigma of 30 samples | 0.6605 | 0.6605 | measured on the schematic (stretch) |
| mean of Ts(15 fF) - Ts(80 fF), fast range, feeds goal mismatch_slow_fast | no limit | 4.1342 | us | slow, mean of 30 samples | 4.1342 | 4.1342 | measured on the schematic (stretch) |
| sigma of Ts(15 fF), fast range, feeds goal mismatch_slow_fast | no limit | 0.15675 | us | slow, sigma of 30 samples | 0.15675 | 0.15675 | measured on the schematic (stretch) |
| sigma of Ts(80 fF), fast range, feeds goal mismatch_slow_fast | no limit | 0.12726 | us | slow, sigma of 30 samples | 0.12726 | 0.12726 | measured on the schematic (stretch) |
| mean of Ts(15 fF) - Ts(80 fF), fine range, feeds goal mismatch_slow_fine | no limit | 19.31 | us | slow, mean of 30 samples | 19.31 | 19.31 | measured on the schematic (stretch) |
| sigma of Ts(15 fF), fine range, feeds goal mismatch_slow_fine | no limit | 1.2934 | us | slow, sigma of 30 samples | 1.2934 | 1.2934 | measured on the schematic (stretch) |
| sigma of Ts(80 fF), fine range, feeds goal mismatch_slow_fine | no limit | 1.003 | us | slow, sigma of 30 samples | 1.003 | 1.003 | measured on the schematic (stretch) |
| whole row with logic, largest difference between a cell's code and its analog Ts at 20 MHz, fast range | at most 2 | 0.68382 | LSB | tt | 0.68382 | 0.68382 | met on the schematic |
| whole row with logic, Cf of 15, 22, 40 and 80 fF: least code step between neighbours in Cf, an overflow counting as 0 | at least 2 | 24 | LSB | fast fine=0 | 24 | 158 | met on the schematic |
| first conversion after a supply ramp against the second, Cf 15 fF, fast range | at most 2 | 0.083848 | % | cold_high | 8.8671e-05 | 0.083848 | met on the schematic |
| closed-form dVo against the schematic, worst over Cf 15 to 80 fF | at most 10 |  | % |  |  |  | not measured |
| real-number model against the transistors on Ts(15 fF) | at most 10 |  | % |  |  |  | not measured |
| self-checking logic bench around the model, failed checks | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| worst setup or hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing and antenna violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| separation of Ts(15 fF) and Ts(22 fF), fine range | at least 10 | 4.6492 | % | tt | 4.6492 | 4.6492 | missed on the schematic (stretch) |
| supply current of a disabled cell at 70 C | at most 5 | 159.56 | nA | fast | 159.56 | 159.56 | missed on the schematic (stretch) |

Rows not met, and every row, cell and fault not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items of the pending list. The limits are the specification's, copied unchanged from the locked limits files.

## Use

Two commands do all the set-up on a fresh machine with the kit at `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make run` | simulates the row with its controller at tt for Cf of 15, 22, 40 and 80 fF and prints each cell's Ts in counts and its code, in both ranges |
| `make test` | builds the netlists and the controller's co-simulation image, runs pytest, then `signoff run signoff/didtra.toml` whole |

`.ci/run` installs what the tests use (make, patch, numpy, scipy and pytest) and calls `make test`. The simulators (ngspice, xschem, Icarus) and `signoff` come with the machine, and the script stops if one is missing.

## Bench times

Wall time of the same run on 8 cores, with eight simulations at once, as the file times of each run folder give it. The whole `signoff run` took 19 minutes (126 CPU minutes), the planted fault included.

| Bench | Runs | Longest run, min | All runs, min |
|---|---|---|---|
| ratio | 5 | 0.5 | 2 |
| cp0 | 10 | 0.7 | 6 |
| energy | 1 | 1.8 | 2 |
| mismatch | 60 | 0.5 | 22 |
| contrast | 10 | 4.1 | 37 |
| row | 11 | 8.8 | 54 |
| startup | 5 | 0.1 | 1 |
| disabled | 1 | under 0.1 | under 0.1 |

The row and contrast benches exceed the plan's 3 CPU minutes a run. The row bench clocks four flip-flops at 20 MHz and its fine-range runs last 60 to 90 us of simulated time, and the contrast bench holds eight cells at a 10 ns step, which the shared VDDV needs (see the note on the VDDV kick).

## Sizing model

`model/didtra_model` holds the closed form of equation 21 with unequal node capacitances, N1 = Cf + Cp0 + Cs + Cx and N2 = Cr + Cs + Cx, and a grid search that sizes Cx, Cs, Cr, Cp1 and the converter's k for the ratio rows and the Cp0 row together (`cd model && python3 -m didtra_model.sizing`). With alpha 1.5, gamma 0.5 and a slope factor of 1.4 it picks Cx 250 fF, Cs 8 fF, Cr 12 fF, Cp1 98 fF and k 0.5, and predicts R from 1.26 (hot_low) to 1.42 (cold_high) and a Cp0 move of at most 4.8% (cold_high).

The transistor pair does not follow it at those sizes. A Cs of 8 fF is below the smallest MIM capacitor, and a charge step of about 50 mV leaves the pair in weak inversion, where the sign of the signal changes with supply and temperature. The pair was resized on its block bench to a step of about 0.4 V (Cs 53 fF, Cx 133 fF, 249 fF on each of N3 and N4), where the Cp0 move stays near 11% of ln R, against the linear floor of 6/65. The converter's k of about 0.43 then keeps ln R between 0.27 and 0.40 over the corners. Checking the model against the schematic's dVo (the model_dvo row) is not built yet.
