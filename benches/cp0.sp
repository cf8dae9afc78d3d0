DIDTRA Cp0 bench: Ts at 15 and 80 fF with the plate parasitic Cp0 at 24, 30 and 36 fF

.include build/xschem/didtra_cell.spice
.include benches/plate.inc
.include benches/harness.inc
.include benches/phases.inc

.param fine=0
vdd vdd 0 {vdd}
vfine fine 0 {fine*vdd}
vclk clk 0 0

* CELLS
xc15_24 vdd fine out_c15_24 pre_drive se_drive track_drive clk bench_cell cf=15f cp0=24f
xc15_30 vdd fine out_c15_30 pre_drive se_drive track_drive clk bench_cell cf=15f cp0=30f
xc15_36 vdd fine out_c15_36 pre_drive se_drive track_drive clk bench_cell cf=15f cp0=36f
xc80_24 vdd fine out_c80_24 pre_drive se_drive track_drive clk bench_cell cf=80f cp0=24f
xc80_30 vdd fine out_c80_30 pre_drive se_drive track_drive clk bench_cell cf=80f cp0=30f
xc80_36 vdd fine out_c80_36 pre_drive se_drive track_drive clk bench_cell cf=80f cp0=36f

.control
set num_threads=1
save vdd xc15_30.se out_c15_24 out_c15_30 out_c15_36 out_c80_24 out_c80_30 out_c80_36
* Stop once every cell has fired: 1.3 V lies above VDD/2 and below VDD at every corner.
stop when v(out_c15_24) > 1.3 when v(out_c15_30) > 1.3 when v(out_c15_36) > 1.3 when v(out_c80_24) > 1.3 when v(out_c80_30) > 1.3 when v(out_c80_36) > 1.3
tran 10n 200u 0 30n
let half = 0.5 * v(vdd)[0]
meas tran t0 when v(xc15_30.se)=$&half fall=1
meas tran t_c15_24 when v(out_c15_24)=$&half rise=1
meas tran t_c15_30 when v(out_c15_30)=$&half rise=1
meas tran t_c15_36 when v(out_c15_36)=$&half rise=1
meas tran t_c80_24 when v(out_c80_24)=$&half rise=1
meas tran t_c80_30 when v(out_c80_30)=$&half rise=1
meas tran t_c80_36 when v(out_c80_36)=$&half rise=1

* FIGURES
let move15 = max(abs((t_c15_24 - t0) / (t_c15_30 - t0) - 1), abs((t_c15_36 - t0) / (t_c15_30 - t0) - 1))
let move80 = max(abs((t_c80_24 - t0) / (t_c80_30 - t0) - 1), abs((t_c80_36 - t0) / (t_c80_30 - t0) - 1))
let shift_pct = 100 * max(move15, move80)
print shift_pct
.endc
.end
