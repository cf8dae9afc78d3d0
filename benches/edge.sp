DIDTRA edge bench: Ts(15 fF) with 20 ns phase edges, and after a finish or an abort with EN 2 ns early or late

.include build/xschem/didtra_cell.spice
.include benches/plate.inc

* One cell on its own plate and VDDV, each pin through 1 kOhm, OUT into a flop with its clock held
.subckt edge_cell VDD OUT pre_drive se_drive track_drive en_drive clk cf=15f cp0=30f
rpre pre_drive PRE 1k
rse se_drive SE 1k
rtrack track_drive TRACK 1k
ren en_drive EN 1k
xplate PLATE didtra_plate cf={cf} cp0={cp0}
xdut VDD 0 PLATE PRE SE TRACK 0 EN VDDV OUT didtra_cell
xflop clk OUT 0 0 VDD VDD q sky130_fd_sc_hd__dfxtp_1
.ends

vdd vdd 0 {vdd}
vclk clk 0 0

* PHASE DRIVERS, 1 NS EDGES
* Conversion 1 runs from RESET at 0 as in the other cell benches. At 33 us the lines go to the idle
* code 100 and EN falls, over 9 us after OUT rises at the slow corner, where Ts(15 fF) is about 21 us.
* Conversion 2 starts at 35 us with EN rising, and its phases follow 35 us after those of conversion 1.
vpre_drive pre_drive 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 33u 0 33.001u {vdd} 38u {vdd} 38.001u 0)
vse_drive se_drive 0 pwl(0 0 0.5u 0 0.501u {vdd} 2.5u {vdd} 2.501u 0
+ 35.5u 0 35.501u {vdd} 37.5u {vdd} 37.501u 0)
vtrack_drive track_drive 0 pwl(0 0 2.45u 0 2.451u {vdd} 5u {vdd} 5.001u 0
+ 37.45u 0 37.451u {vdd} 40u {vdd} 40.001u 0)
ven_drive en_drive 0 pwl(0 {vdd} 33u {vdd} 33.001u 0 35u 0 35.001u {vdd})
ven_early_drive en_early_drive 0 pwl(0 {vdd} 32.998u {vdd} 32.999u 0 35u 0 35.001u {vdd})
ven_late_drive en_late_drive 0 pwl(0 {vdd} 33.002u {vdd} 33.003u 0 35u 0 35.001u {vdd})

* PHASE DRIVERS, 20 NS EDGES
vslow_pre_drive slow_pre_drive 0 pwl(0 {vdd} 3u {vdd} 3.02u 0 33u 0 33.02u {vdd} 38u {vdd} 38.02u 0)
vslow_se_drive slow_se_drive 0 pwl(0 0 0.5u 0 0.52u {vdd} 2.5u {vdd} 2.52u 0
+ 35.5u 0 35.52u {vdd} 37.5u {vdd} 37.52u 0)
vslow_track_drive slow_track_drive 0 pwl(0 0 2.45u 0 2.47u {vdd} 5u {vdd} 5.02u 0
+ 37.45u 0 37.47u {vdd} 40u {vdd} 40.02u 0)
vslow_en_drive slow_en_drive 0 pwl(0 {vdd} 33u {vdd} 33.02u 0 35u 0 35.02u {vdd})

* ABORT DRIVERS
* At 4.05 us, in TRANSFER, the lines go from 001 to the idle code 100 on one edge, so PRE and
* TRACK change together. SE is low from t0 to conversion 2 and shares the reference's driver.
vabort_pre_drive abort_pre_drive 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 4.05u 0 4.051u {vdd} 38u {vdd} 38.001u 0)
vabort_track_drive abort_track_drive 0 pwl(0 0 2.45u 0 2.451u {vdd} 4.05u {vdd} 4.051u 0
+ 37.45u 0 37.451u {vdd} 40u {vdd} 40.001u 0)
vabort_early_en_drive abort_early_en_drive 0 pwl(0 {vdd} 4.048u {vdd} 4.049u 0 35u 0 35.001u {vdd})
vabort_late_en_drive abort_late_en_drive 0 pwl(0 {vdd} 4.052u {vdd} 4.053u 0 35u 0 35.001u {vdd})

* CELLS
xreference vdd reference_out pre_drive se_drive track_drive en_drive clk edge_cell
xslow vdd slow_out slow_pre_drive slow_se_drive slow_track_drive slow_en_drive clk edge_cell
xfinish_early vdd finish_early_out pre_drive se_drive track_drive en_early_drive clk edge_cell
xfinish_late vdd finish_late_out pre_drive se_drive track_drive en_late_drive clk edge_cell
xabort_early vdd abort_early_out abort_pre_drive se_drive abort_track_drive abort_early_en_drive clk edge_cell
xabort_late vdd abort_late_out abort_pre_drive se_drive abort_track_drive abort_late_en_drive clk edge_cell

* END OF CONVERSION 2
varmed armed 0 pwl(0 0 38u 0 38.001u 1)

* At tt the change with 20 ns edges moved by up to 2.6 points from a relative tolerance of 1e-3 to
* 1e-4, and from 1e-4 to 1e-5 by at most 0.12 points on the extracted cell and 0.36 on the schematic.
.option reltol=1e-4

.control
set num_threads=1
save vdd armed xreference.se xslow.se xfinish_early.se xfinish_late.se xabort_early.se xabort_late.se
+ reference_out slow_out finish_early_out finish_late_out abort_early_out abort_late_out
* Stop once every cell has fired in conversion 2: 1.3 V lies above VDD/2 and below VDD at every corner.
stop when v(armed) > 0.5 when v(reference_out) > 1.3 when v(slow_out) > 1.3 when v(finish_early_out) > 1.3
+ when v(finish_late_out) > 1.3 when v(abort_early_out) > 1.3 when v(abort_late_out) > 1.3
tran 10n 75u 0 30n
let half = 0.5 * v(vdd)[0]

* TS OF EACH CONVERSION
* A failed meas keeps its old value, so each starts at -1. Ts stays -1 unless SE falls inside the
* conversion's window and OUT then rises before the window ends: a missing edge is a failed conversion.
let first_start = 0
let first_end = 33e-6
let second_start = 35e-6
let second_end = 1
foreach conversion first second
  let window_start = {$conversion}_start
  let window_end = {$conversion}_end
  foreach cell reference slow finish_early finish_late abort_early abort_late
    let t0 = -1
    let fired = -1
    meas tran t0 when v(x{$cell}.se)=$&half fall=1 td=$&window_start
    meas tran fired when v({$cell}_out)=$&half rise=1 td=$&window_start
    let ts_{$cell}_{$conversion} = -1
    if (t0 > window_start) and (fired > t0) and (fired < window_end)
      let ts_{$cell}_{$conversion} = fired - t0
    end
  end
end
echo reference Ts $&ts_reference_first s and $&ts_reference_second s, 20 ns edges $&ts_slow_first s and $&ts_slow_second s
echo after the finish $&ts_finish_early_second s with EN early and $&ts_finish_late_second s with EN late
echo after the abort $&ts_abort_early_second s with EN early and $&ts_abort_late_second s with EN late

* FIGURES
* Each case prints the signed change of Ts against the reference's same conversion in percent,
* positive for a longer Ts, and 100 for a missing edge. The 20 ns case prints the conversion with
* the larger change. ts_change_pct is the largest absolute change over every case.
let change_first = 100
if (ts_slow_first > 0) and (ts_reference_first > 0)
  let change_first = 100 * (ts_slow_first / ts_reference_first - 1)
end
let ts_change_pct = abs(change_first)
* Conditions of an if take no {$cell} names, so each case goes through ts and change.
foreach cell slow finish_early finish_late abort_early abort_late
  let ts = ts_{$cell}_second
  let change = 100
  if (ts > 0) and (ts_reference_second > 0)
    let change = 100 * (ts / ts_reference_second - 1)
  end
  let change_{$cell} = change
  if abs(change) > ts_change_pct
    let ts_change_pct = abs(change)
  end
end
let slow_edges_pct = change_first
if abs(change_slow) > abs(change_first)
  let slow_edges_pct = change_slow
end
let finish_en_early_pct = change_finish_early
let finish_en_late_pct = change_finish_late
let abort_en_early_pct = change_abort_early
let abort_en_late_pct = change_abort_late
print slow_edges_pct finish_en_early_pct finish_en_late_pct abort_en_early_pct abort_en_late_pct ts_change_pct
.endc
.end
