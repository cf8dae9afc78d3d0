# DIDTRA datasheet

DIDTRA is a dual-range capacitive sensing channel for a single-chip fingerprint sensor, on SKY130 at 1.8 V. One row holds four sensing cells and a controller. Each cell turns the finger capacitance Cf on its sensor plate (15 to 80 fF) into a pulse width Ts, and the controller counts each Ts at 20 MHz into a 12-bit code. The sensing circuit is the cross-coupled differential charge-transfer amplifier of "A Novel Sensor Cell Architecture and Sensing Circuit Scheme for Capacitive Fingerprint Sensors" (Section III-A), so Ts depends little on the plate's own parasitic Cp0. The four cells share a contrast node VDDV, so ridge cells that fire first lengthen Ts of the valley cells still sensing (Section III-C of the same paper). Any cell that fires, ridge or valley, lifts VDDV and lengthens every cell still sensing, so in a uniform row the last cell to fire, which mismatch decides, is lengthened as a valley among ridges is.

| Item | Value |
|---|---|
| Process and devices | SKY130, nfet_01v8, pfet_01v8 and cap_mim_m3_1 (cells), sky130_fd_sc_hd (controller) |
| Supply, temperature | 1.62 to 1.98 V, 0 to 70 C |
| Input range | Cf of 15 to 80 fF through the finger's 500 kOhm, beside Cp0 of 30 fF |
| Ranges | fast (navigation) and fine (enrollment), selected at each conversion |
| Output | one 12-bit code and one overflow flag a cell, 50 ns a count |
| Cell area | 60.6 um by 46.6 um (2824 um^2), drawn in Magic |
| Controller area | 5,567 um^2 of standard cells on a 108.6 um square die, routed by the stock OpenROAD flow |
| Trim | none, every figure is taken before trim |

## Pins

The row (spice/didtra_row.spice) and the controller (rtl/didtra_control.sv) are joined by four flip-flops of the kit (sky130_fd_sc_hd__dfxtp_1), one on each OUT, clocked with the controller.

| Row pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| PLATE0 to PLATE3 | analog | sensor plate of each cell, on metal4 at the cell's top edge |
| PRE, SE, TRACK | input | phase lines from the controller, through 1 kOhm in the benches |
| FINE | input | fine range when high, fast range when low |
| EN | input | cells enabled when high, every cell held in RESET when low |
| VDDV | analog | contrast node shared by the four cells, reset to VSS in every RESET |
| OUT0 to OUT3 | output | rises when the cell's Ts has elapsed, falls at the next RESET |

| Controller port | Direction | Function |
|---|---|---|
| CLK | input | 20 MHz counting clock |
| RST_N | input | asynchronous reset, low active |
| START | input | starts a conversion when sampled high in idle |
| FINE_REQ | input | range of the next conversion, latched at START |
| ENABLE | input | latched at START as EN, and ends the conversion if it falls while busy |
| FIRED[3:0] | input | the four flip-flops' outputs, synchronised inside |
| PRE, SE, TRACK, FINE, EN | output | phase lines of the row |
| CODE0 to CODE3 | output | 12-bit codes, valid while DONE is high |
| OVERFLOW[3:0] | output | set for a cell that did not fire inside the window, whose code reads 4095 |
| BUSY, DONE | output | high during a conversion, and high from its end to the next START |

## Timing

A conversion runs six phases, counted in clock periods of 50 ns. They follow a cyclic Gray code on PRE, SE and TRACK, so every boundary changes exactly one line, and skew between the three lines across a row cannot put a third code on a cell.

| Phase | PRE | SE | TRACK | Clocks | What happens |
|---|---|---|---|---|---|
| RESET | 1 | 0 | 0 | 10 | the nodes are cleared and the pair's drains are open, so no DC path remains |
| PRECHARGE | 1 | 1 | 0 | 39 | N1 and N2 charge through the pair, and Q5 auto-zeroes |
| ISOLATE | 1 | 1 | 1 | 1 | the pair's drain switches open while the charge packet is still held |
| SETTLE | 1 | 0 | 1 | 10 | SE falls (t0), the charge packet leaves N1 and N2, and Cf settles into N1 through the finger |
| TRANSFER | 0 | 0 | 1 | 40 | the pair reconnects and moves N4 by dVo, which G5 follows |
| CONVERT | 0 | 0 | 0 | to the end of the window | G5 is frozen and the mirror discharges VL until the Schmitt trigger fires |

The codes 010 and 011 and EN low act as RESET. In the fast range the edge bench holds Ts within 2% of a reference cell with 20 ns edges on every line at every boundary, and after a finish or an abort with EN 2 ns early or late against the lines. Its 20 ns edges are linear ramps from 0 to 100%, faster than an edge of 20 ns read from 10 to 90%. The bench holds no fine-range cell, and in the fine range at the fast corner 20 ns edges move Ts by more than 2%.

Ts runs from SE falling through VDD/2 at the cell to OUT rising through VDD/2. The counter counts from the clock edge where SE falls. A cell's code is the count of the first clock edge after its OUT rises, since the controller takes off the delay of the flip-flop and its two synchroniser stages, so the code is Ts in counts rounded up. The window closes 4098 counts after t0, so that a cell firing at count 4095 (204.75 us) still reads 4095 with OVERFLOW clear, and a cell that has not fired by then reads 4095 with OVERFLOW set. The conversion ends when every cell has fired or the window has closed, and DONE then rises with the codes.

## Operation

In the fast range the mirror discharges a small load on VL, so Ts(15 fF) lies near 15 us at tt. The fine range switches in a bank of 20 more load units, which makes Ts about four times longer, so the codes resolve Cf about four times finer for enrollment. FINE_REQ is latched at START, so the range cannot change during a conversion.

ENABLE is latched at START with FINE_REQ and held to DONE. With EN low the cells stay in RESET and draw only leakage, and the controller idles with EN low. If ENABLE falls during a conversion, the conversion ends at once with every code at 4095 and every OVERFLOW set, since a cell cut off mid-conversion would otherwise give a wrong code with no flag.

## Results

Every figure in this section comes from one run of `.ci/run` on a clean clone of commit 76ecfd4, on 8 cores with an empty HOME, unless it names another run. In that run `signoff run signoff/didtra.toml` (kind models) and `signoff run signoff/didtra_cell.toml` (kind analog, the drawn cell with its DRC, LVS and extraction) both ended SIGNOFF PASS, with every row met at every corner on the extracted cell.

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C), fast (ff, 1.98 V, 70 C), hot_low (ff, 1.62 V, 70 C) and cold_high (ss, 1.98 V, 0 C), with fine=0 and fine=1 naming the fast and fine range. Where names the corner of the worst figure.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Ts(15 fF)/Ts(80 fF), fast range | at least 1.25 | 1.3286 | hot_low | extracted cell | met |
| Ts(15 fF)/Ts(80 fF), fine range | at least 1.25 | 1.3371 | hot_low | extracted cell | met |
| Ts(15 fF), fast range | at most 25 us | 20.349 us | slow | extracted cell | met |
| Ts(15 fF) fine range over fast range | 3.5 to 6 | 3.9095 to 4.1811 | hot_low, slow | extracted cell | met |
| largest Ts move for Cp0 steps of -20% and +20%, Cf 15 and 80 fF | at most 5% | 3.9986% | fast fine=1 | extracted cell | met |
| energy per cell per conversion, fast range, largest cell of a row at 80, 80, 80 and 15 fF | at most 40 pJ | 5.1749 pJ | tt | extracted cell | met |
| energy per cell per conversion, fine range, same row | at most 40 pJ | 10.524 pJ | tt | extracted cell | met |
| growth of a 15 fF cell's Ts with three 80 fF neighbours firing first | at least 30% | 39.663% | hot_low fine=0 | extracted cell | met |
| mismatch, mean(Ts15 - Ts80) - 3 (sigma15 + sigma80), 30 samples | at least 0 | 2.77 us | tt fine=0 | extracted cell | met (table below) |
| whole row with logic, largest difference between a code and its Ts at 20 MHz, fast range | at most 2 LSB | 0.75412 LSB | tt | extracted cells, co-simulated controller RTL | met |
| whole row with logic, least code step between neighbours in Cf of 15, 22, 40 and 80 fF | at least 2 LSB | 23 LSB | fast fine=0 | extracted cells, co-simulated controller RTL | met |
| first conversion after a supply ramp against the second, Cf 15 fF, fast range | at most 2% | 0.2096% | slow | extracted cell | met |
| closed-form dVo against the cell, worst over Cf 15 to 80 fF | at most 10% | 4.3393% | tt | closed form with the circuit's alpha (1.82) and gamma (0.425), against the extracted cell | met |
| real-number model against the transistors on Ts(15 fF) | at most 10% | 1.637% | fast fine=1 | model with parameters from the extracted blocks, against the extracted cell | met |
| self-checking logic bench around the model, failed checks | at most 0 | 0 | Icarus | controller RTL and four models | met |
| outputs unknown after reset | at most 0 | 0 | Icarus | controller RTL and four models | met |
| worst setup or hold slack of the routed logic, 5% derate | at least 0 ns | 0.2073 ns | fast (hold) | routed controller | met |
| routing and antenna violations of the routed logic | at most 0 | 0 | routed once | routed controller | met |
| largest Ts change in the fast range with 20 ns linear edges (0 to 100%), and after an abort or a finish with EN 2 ns early or late (the project's own row, over 2% in the fine range at fast) | at most 2% | 1.6419% | fast | extracted cell | met |
| separation of Ts(15 fF) and Ts(22 fF), fine range (stretch) | at least 10% | 4.1611% | tt | extracted cell | missed |
| supply current of a disabled cell at 70 C (stretch) | at most 5 nA | 0.1881 nA | fast | extracted cell | met |

The closed form applied to the cell takes gamma = C2/(C2 + Cp1) from the cell's measured capacitances. With the paper's gamma of 0.5 it misses by 13.8% at 15 fF, which the bench prints as a side figure.

The mismatch criterion of the specification is judged as four goals over the 30 fixed-seed samples at tt and at slow. The figures below feed them, and each is printed as a stretch row.

| Corner, range | mean(Ts15 - Ts80) | sigma15 | sigma80 | mean - 3 (sigma15 + sigma80) |
|---|---|---|---|---|
| tt, fast | 4.2324 us | 0.24090 us | 0.24536 us | 2.77 us |
| tt, fine | 17.701 us | 1.5199 us | 0.81007 us | 10.71 us |
| slow, fast | 5.2330 us | 0.36785 us | 0.41021 us | 2.90 us |
| slow, fine | 22.708 us | 2.5297 us | 1.4180 us | 10.87 us |

The real-number model's error on Ts(15 fF) against the extracted cell's, from the model_ts bench of the same run, with the model's parameters taken at each corner from block runs on the extracted blocks:

| Corner | Fast range, cell | Error | Fine range, cell | Error |
|---|---|---|---|---|
| tt | 14.86 us | 0.59% | 59.83 us | 0.70% |
| slow | 20.32 us | 0.92% | 84.97 us | 0.88% |
| fast | 10.66 us | 1.12% | 41.77 us | 1.64% |
| hot_low | 15.64 us | 0.52% | 61.16 us | 0.61% |
| cold_high | 13.30 us | 0.91% | 55.45 us | 0.96% |

The four planted faults of the models configuration were caught in the same run: Q2's gate on N4 failed ratio_fast, the FREEZE line on PRE_B failed model_ts15, and the code capture without its guard and the controller that skips ISOLATE both failed logic_failures. The missing via on Q1's gate, the fault of the drawn cell's configuration, failed its LVS.

## Curves

The first figure shows Ts against Cf in both ranges at tt, slow and fast, on the extracted cell. `make curves` on commit d6f6878 recorded it in doc/data/ts_vs_cf.csv with benches/sweep.sp, which holds eight cells from 10 to 100 fF. The grey line is the 25 us limit on Ts(15 fF) in the fast range.

![Ts against Cf](figures/ts_vs_cf.png)

The next three come from the run recorded in doc/data by `make record`, the run of `.ci/run` on commit 76ecfd4. The cp0 bench gives the largest Ts move for Cp0 steps of -20% and +20% at Cf of 15 and 80 fF, against the 5% limit.

![Cp0 move](figures/cp0_shift.png)

The contrast bench gives the growth of a 15 fF cell's Ts with three 80 fF neighbours firing first, against the 30% limit. At slow in the fast range the valley cell's Ts nearly triples, since the starved trigger is most sensitive to VDDV there.

![Contrast growth](figures/contrast_gain.png)

The mismatch bench gives Ts(15 fF) and Ts(80 fF) of 30 samples at tt and slow in both ranges. The two groups stay apart in every sample.

![Mismatch spread](figures/mismatch.png)

The last two show the cell as drawn (wells, diffusion, poly, li, metals 1 to 4 and the MIM plates), 60.6 um by 46.6 um, and the routed controller (metals 1 to 5), 108.6 um square.

![Cell layout](figures/didtra_cell_layout.png)

![Routed controller](figures/didtra_control_routed.png)

`make plots` draws the four curves from doc/data, `make layout-png` and `make flow-png` the two layouts.

## Not met

| Item | Figure | Reason |
|---|---|---|
| separation of 15 and 22 fF in the fine range (stretch) | 4.2% at tt, aim 10% | The Cx that holds the Cp0 move under 5% also flattens Ts against Cf, and the plan expects this row unmet beside the Cp0 row. |
| cell size (aim of the plan) | 60.6 um by 46.6 um (2824 um^2), against a pitch of 50.8 um (508 dpi) | The MIM plates must keep 1.34 um from unrelated metal3, which sets most of the area. |
| CPU time of all simulations (aim of the plan) | 148 CPU minutes for the whole of `.ci/run` on commit 76ecfd4 (26.8 minutes of wall time), and 236 on commit daafb4c (42.5 minutes), aim 100 | The row bench clocks four flip-flops and the co-simulated controller at 20 MHz, so every clock edge is a breakpoint. It took 67 of the 148 minutes on commit 76ecfd4. |
| mismatch margin in the fast range (aim of the work) | mean/(sigma15 + sigma80) over the 30 samples of 8.70 at tt and 6.73 at slow, against 10.13 and 7.98 on the five-phase cell | The limit of 3 holds. Over 300 samples at tt the two cells give 8.79 and 8.92 with the same sigma, so at tt the fall comes from the draw of the 30 samples. 300 samples were not run at slow. |
