DIDTRA ratio bench: Ts at 15 and 80 fF in each range, and at 22 fF in the fine range

.include build/xschem/didtra_cell.spice
.include benches/plate.inc
.include benches/harness.inc
.include benches/phases.inc

vdd vdd 0 {vdd}
vclk clk 0 0

* CELLS
vfast fast 0 0
vfine fine 0 {vdd}
xfast15 vdd fast out_fast15 pre_drive se_drive track_drive clk bench_cell cf=15f
xfast80 vdd fast out_fast80 pre_drive se_drive track_drive clk bench_cell cf=80f
xfine15 vdd fine out_fine15 pre_drive se_drive track_drive clk bench_cell cf=15f
xfine22 vdd fine out_fine22 pre_drive se_drive track_drive clk bench_cell cf=22f
xfine80 vdd fine out_fine80 pre_drive se_drive track_drive clk bench_cell cf=80f

.control
set num_threads=1
save vdd xfast15.se out_fast15 out_fast80 out_fine15 out_fine22 out_fine80
* Stop once every cell has fired: 1.3 V lies above VDD/2 and below VDD at every corner.
stop when v(out_fast15) > 1.3 when v(out_fast80) > 1.3 when v(out_fine15) > 1.3 when v(out_fine22) > 1.3 when v(out_fine80) > 1.3
tran 10n 200u 0 30n
let half = 0.5 * v(vdd)[0]
meas tran t0 when v(xfast15.se)=$&half fall=1
meas tran fast15 when v(out_fast15)=$&half rise=1
meas tran fast80 when v(out_fast80)=$&half rise=1
meas tran fine15 when v(out_fine15)=$&half rise=1
meas tran fine22 when v(out_fine22)=$&half rise=1
meas tran fine80 when v(out_fine80)=$&half rise=1

* FIGURES
let ts_fast15 = fast15 - t0
let ts_fast80 = fast80 - t0
let ts_fine15 = fine15 - t0
let ts_fine22 = fine22 - t0
let ts_fine80 = fine80 - t0
let ratio_fast = ts_fast15 / ts_fast80
let ratio_fine = ts_fine15 / ts_fine80
let ts15_fast_us = ts_fast15 * 1e6
let fine_over_fast = ts_fine15 / ts_fast15
let sep_15_22_fine_pct = 100 * (ts_fine15 - ts_fine22) / ts_fine15
print ratio_fast ratio_fine ts15_fast_us fine_over_fast sep_15_22_fine_pct
.endc
.end
