Design review
=============

The plan was read against the specification before any circuit was drawn, and each fault was worked through as a concrete failing case. The table keeps the result. A case is covered when a bench of the sign-off configuration, a test or a recorded run exercises it; where nothing does yet, the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - RESET held N3 and N4 at VDD while N1 and N2 were pulled to VSS, so Q1 and Q2 shorted the supply for 500 ns, 45 to 300 pJ a conversion.
     - serious
     - Only N4 is held in RESET. N3's pull-up is on in PRECHARGE alone (CHARGE_B), and N3 discharges through Q1 so Q2 turns off.
     - energy bench, rows energy_fast and energy_fine
   * - 2
     - Cp0 and Cf both load N1 and N2's Cr does not follow the plate, so the bare pair moves Ts by 10.5% for a Cp0 step of 20% at R of 1.25.
     - serious
     - Equal fixed Cx on N1 and N2, with Cx, Cs, Cr and Cp1 sized for the ratio rows and the Cp0 row together in the closed-form model. The 15 and 22 fF stretch row is expected unmet.
     - ratio and cp0 benches at five corners, the closed-form model's tests
   * - 3
     - N4 stepping from VSS to VDD at the start of PRECHARGE kicked G5 about 1 V above its auto-zero level through Cc.
     - serious
     - N4 stays at VDD through RESET (PRE_B), so G5 is reset and auto-zeroed with Cc already charged.
     - startup bench, row startup_error
   * - 4
     - After the transfer N4 keeps falling in weak inversion, so the conversion current grew with time and fine over fast fell to 2.4 to 3.5.
     - serious
     - The HOLD switch between N4 and Cc opens 50 clocks after t0 (SETTLE and TRANSFER) and freezes G5. The range ratio is set on measured Ts.
     - ratio bench, row fine_over_fast. The model_dvo bench is not built yet.
   * - 5
     - The mirror's gate had no defined state at t0, so the first conversion after idle ran 6.6% to 20% long.
     - serious
     - The mirror's gate is reset to VSS while PRE is high, in every RESET and PRECHARGE.
     - startup bench, rows startup_error and the printed idle_error_pct (a conversion after 1 ms idle against a back-to-back one)
   * - 6
     - The finger's 500 kOhm kept Cf out of N1 for a transfer of 28 ns, so ridge and valley could swap order.
     - serious
     - The plan's fix, a TRANSFER of 2 us, did not hold: the pair still decided within tens of ns of the charge step (finding 14).
     - ratio bench, whose plates carry the 500 kOhm
   * - 7
     - Supply and temperature move Ts and R more than process, so the three standard corners miss the worst cases.
     - serious
     - Two more corners, hot_low (ff, 1.62 V, 70 C) and cold_high (ss, 1.98 V, 0 C).
     - every row at five corners
   * - 8
     - A cell firing in the last counts before 4095 read as overflow, because its synchronised FIRED came after the counter saturated.
     - moderate
     - The counter runs the synchroniser latency past 4095 before DONE, and codes are defined on the count at firing.
     - the controller's Icarus bench (cases at counts 4093 to 4096), run by pytest
   * - 9
     - A trip point lowered by a stronger pull-down kept the pull-up on longer on the slow ramp, so the valley cell of a contrast row spent 70 pJ or more.
     - serious
     - VDDV starves the Schmitt trigger's pull-up, and the energy bench measures every cell of a row at 80, 80, 80 and 15 fF.
     - energy and contrast benches
   * - 10
     - Without a switch between Q5's drain and the mirror, Q5 and the NMOS diode formed a stack across VDD in PRECHARGE and Ts collapsed to tens of ns.
     - moderate
     - The drain switch is on in TRANSFER and CONVERT only (DRAIN).
     - ratio and startup benches
   * - 11
     - The auto-zero current left out Cc, so Ts sized from it came out three times short.
     - moderate
     - The current is (C_G5 + Cc) nVt/t_az.
     - ratio bench, row ts15_fast. The model_ts bench is not built yet.
   * - 12
     - Cell benches that clock four flip-flops at 20 MHz spent 18 to 54 minutes on the mismatch bench alone.
     - moderate
     - Only the row bench clocks the flip-flops. The other benches hold the clock still and keep the pin load.
     - bench times in the README
   * - 13
     - The ratio rows and the Cp0 row hold on the extracted cell, but a configuration of kind models runs no DRC, LVS or extraction, so layout capacitance that takes R from 1.27 to 1.23 at hot_low would pass unseen.
     - serious
     - A configuration of kind analog for the drawn cell holds ratio_fast, ratio_fine and cp0_shift on its extraction after DRC and LVS.
     - the analog configuration (signoff/didtra_cell.toml): DRC in both decks, LVS, extraction and the ratio and Cp0 benches on the extracted cell at five corners, and a planted layout fault (a missing via on Q1's gate) that LVS catches. The extraction first took R to 1.243 at slow (note on the extraction and the ratio).

Review of the first cut
-----------------------

Simulating the first cut found one more fault of the plan, and the fix changed the phase sequence. The change was read against the earlier findings before it was adopted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The pair decides within tens of ns of the charge step, while the finger's 500 kOhm keeps Cf out of N1 for 40 ns at 80 fF. On the pair bench dVo differed by 1.6 mV between 15 and 80 fF at tt (R near 1.02), while a Cp0 step of 6 fF moved it by 2.9 mV.
     - serious
     - A SETTLE phase of 10 clocks (PRE high, SE low, HOLD high, an unused code) replaces RELEASE. SE falls at its start while N3 and N4 are held and PMOS switches between the pair's drains and N3 and N4 are open, and the pair reconnects at its end. The pair was resized for a step of about 0.4 V, where the signal keeps its sign over the corners.
     - ratio and cp0 benches at five corners, the pair run of the model_ts bench (N4's drop at 15, 40 and 80 fF on the extracted blocks), the controller's Icarus bench (phase lengths and codes)
   * - 15
     - The first SETTLE switches sat in the pair's sources. At the end of PRECHARGE their threshold with body effect, not that of Q1 and Q2, set the levels of N1 and N2, so the pair's own threshold offset was no longer cancelled. In 30 mismatch samples at tt sigma of Ts(15 fF) was 9% in the fast range against the plan's 3%.
     - serious
     - The switches moved to the drains (PMOS, gate SETTLE), so N1 and N2 precharge through Q1 and Q2 alone. Sigma of dVo fell from 11 mV to 0.8 mV in 16 samples.
     - mismatch bench, goals mismatch_tt and mismatch_slow

SETTLE keeps the fixes of findings 1, 3 and 10. N3's pull-up is on in SETTLE only while the pair's drains are disconnected, so no DC path appears. N4 stays held at VDD, so G5 keeps auto-zeroing with Cc charged. The drain switch stays open until TRANSFER. The counter still starts at the clock edge where SE falls, so codes keep their meaning (finding 8).

Review of the built cell
------------------------

A reading of the built netlists, waveforms and controller against the specification and the plan found five more repairs. None eases a limit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The PMOS drain switches were on in RESET, since SETTLE decoded as PRE and HOLD. N3 discharged through Q1 only to about abs(Vtp), and Q2 kept a path from VDD through N4 into N2's reset: 4.8 pJ in a RESET of 0.5 us at tt after one conversion, and 49 nA 20 us later. The energy and disabled benches started from the operating point and never saw it.
     - serious
     - SETTLE now decodes as PRE and not SE (gated by EN), so the drain switches are open in RESET, in SETTLE and with EN low. Every pfet of L 0.15 um moved to L 0.3 um, since that bin leaked 30 to 55 nA at ff and 70 C (note on the disabled cell's leakage).
     - energy bench (the second of two back-to-back conversions, from its RESET), disabled bench (EN falls after a conversion), the start-up bench's idle current after 1 ms in RESET
   * - 17
     - The controller copied ENABLE to EN on every clock. ENABLE rising in TRANSFER or CONVERT released cells whose G5 sat at VSS, which fired at once and read as ridges with OVERFLOW clear. Rising in PRECHARGE shortened the auto-zero.
     - serious
     - EN is loaded with FINE at START and held to DONE, and stays low in idle. ENABLE falling while busy ends the conversion at the next clock with every code at 4095 and every OVERFLOW bit set.
     - the controller's Icarus bench, run by pytest, with an ENABLE edge in each of the five phases in both directions
   * - 18
     - About 40% of Ts(15 fF) in the fast range was dead time before VL moved, while the mirror's gate (24 units of W 1.5 um and L 4 um) charged from VSS on Q5's current. Contrast stretches only the ramp, so contrast_gain missed at hot_low (27.4%).
     - serious
     - Mirror units of L 2 um instead of 4 um, which balances dead time against the mirror's mismatch, and a third load unit on VL (note on the mirror's dead time).
     - contrast bench at five corners in both ranges
   * - 19
     - BANK floated in the fast range, so the off transmission gate's leakage into VL at ff and 70 C depended on past conversions. The dummy Cc on N3 had its plates the other way round from Cc, so after extraction the bottom-plate parasitic landed on different nodes on the two sides.
     - moderate
     - A pfet gated by FINE holds BANK at VDD in the fast range. The dummy Cc now has the dummy G5 node on its top plate, as Cc has G5.
     - ratio and Cp0 benches on the extracted cell
   * - 20
     - Break-before-make between SENSE and SETTLE, and between DRAIN and ZERO, rested only on gate depth in the decode, so layout skew could reverse it.
     - moderate
     - SENSE is decoded from the SETTLE line and DRAIN from the ZERO line, so each edge waits for the other line to have switched.
     - start-up bench, figures settle_to_sense_ns and zero_to_drain_ns at five corners

Review of the drawn cell and of its repairs
-------------------------------------------

A reading of the drawn and extracted cell, its decode, benches and layout scripts, with a deck of six cells whose phase lines had skewed edges, found the faults below. A second reading of the planned repairs found findings 24 to 28. None eases a limit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - RESET decoded as PRE and not SE and not HOLD, and RESET (100) lay one line away from PRECHARGE (110) and SETTLE (101), while three boundaries changed two lines that the controller drives from separate registers. On the extracted cell at tt, fast range, 15 fF, HOLD falling 1 ns before PRE put 1.61 V on RESET and dVo read 301 mV instead of 181 mV. SE falling 2 ns before HOLD rose moved dVo by 33 mV, the whole 15 to 80 fF signal.
     - serious
     - Six phases in a cyclic Gray code on PRE, SE and TRACK (RESET 100, PRECHARGE 110, ISOLATE 111, SETTLE 101, TRANSFER 001, CONVERT 000), so every boundary changes one line. The unused codes and EN low decode as RESET, and every decoded line keeps a term on steady inputs across each boundary ("DIDTRA cell: ports and phase lines").
     - edge bench at five corners (row edge_ts_change: 20 ns edges at every boundary, and a conversion after an abort and after a finish with EN 2 ns early and late, against a reference cell); the logic bench checks that each boundary at which EN stays high changes one line
   * - 22
     - The sensor plate lies in metal5 over the cell, but N2, N3, N4, G5, VL, BANK and VDDV sit on MIM top plates contacted in metal4. A metal5 plate over the cell couples 92 fF into nets other than PLATE and the supplies, and no extraction holds metal5.
     - serious
     - Shield every analog node but N1 from metal5, and run the ratio and Cp0 rows on a drawn wrapper with the plate over the cell.
     - open: the shield and the wrapper are drawn next, and nothing covers this finding yet
   * - 23
     - The closed form with the paper's gamma of 0.5 missed the cell's dVo by 14.2% at 15 fF, while the cell's nodes sit at C1/C2 - 1 of 0.03 to 0.27, where gamma is a variable that rises to 0.91 at Cf = 0.
     - decision
     - Applied to the circuit, the closed form takes alpha from its devices' sweep and gamma = C2/(C2 + Cp1) from its measured capacitances, the exact result for equal nodes. Neither is fitted to dVo. The check at alpha 1.5 and gamma 0.5 stays against the numerical integration (note on the closed form against the extracted cell).
     - model_dvo bench (row model_dvo), which still prints equation 21 with the paper's gamma as a side figure; the integration tests in pytest
   * - 24
     - A latch "packet taken" in the decode would hold its power-up state through RESET, since every bench ties EN high and ramps PRE with the supply. Coming up taken, RESET never asserts and the first conversion never fires.
     - serious
     - No state in the decode. The Gray code makes the latch unnecessary.
     - start-up bench (row startup_error) on the new decode
   * - 25
     - A bound of 2 fF to any net and 5 fF in all cannot be met with cap_mim_m3_1, whose metal4 covers the top plate. A capacitor with two sensitive sides leaves one under the plate, at least 8.2 fF in all.
     - serious
     - Bound the analog nodes at 2 fF each, order the plates of Cs, Cc and its dummy and Cv as the review gives, and judge the whole effect by the ratio and Cp0 rows on the wrapper's extraction.
     - open: drawn with the shield (finding 22)
   * - 26
     - Under a planted layout fault signoff can probe only nets labelled in the cell's top level, so a bench that prints an inner line's figure voids its run, and a void run is no catch.
     - serious
     - A fault's failing row takes its figure from the ports. The edge bench reads Ts from SE and OUT alone, and prints a failing Ts change when a cell does not fire.
     - edge bench; the decode's planted faults (the FREEZE line on PRE_B, caught by model_ts15 from the cell's OUT, and the controller skipping ISOLATE, caught by the logic bench)
   * - 27
     - No code of five phases changes one line at every boundary, since each single change flips the parity of the code and five changes cannot return to the start.
     - moderate
     - A sixth phase, ISOLATE, one clock long.
     - logic bench (row logic_failures), with the planted fault of a controller that goes from PRECHARGE straight to SETTLE
   * - 28
     - The latch of finding 24 would also make a static hazard at SETTLE to TRANSFER, widest at ss, 1.62 V, 0 C with a 20 ns PRE edge.
     - moderate
     - Removed with the latch. RESET keeps settle_or_transfer across that boundary.
     - edge bench at 20 ns edges, five corners

The Gray code also replaces the fix of finding 20 for SENSE. The drain switches now open at ISOLATE, one clock before SE falls, so the charge packet cannot leave N1 and N2 before the pair is cut off, whatever the gate depths. DRAIN is still decoded from the ZERO line.
