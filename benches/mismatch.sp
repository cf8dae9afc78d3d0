DIDTRA mismatch bench: Ts at 15 and 80 fF in each range, one sample a run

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
xfine80 vdd fine out_fine80 pre_drive se_drive track_drive clk bench_cell cf=80f

.control
set num_threads=1
save vdd xfast15.se out_fast15 out_fast80 out_fine15 out_fine80
* Stop once every cell has fired: 1.3 V lies above VDD/2 and below VDD at every corner.
stop when v(out_fast15) > 1.3 when v(out_fast80) > 1.3 when v(out_fine15) > 1.3 when v(out_fine80) > 1.3
tran 10n 200u 0 30n
let half = 0.5 * v(vdd)[0]
meas tran t0 when v(xfast15.se)=$&half fall=1
meas tran fast15 when v(out_fast15)=$&half rise=1
meas tran fast80 when v(out_fast80)=$&half rise=1
meas tran fine15 when v(out_fine15)=$&half rise=1
meas tran fine80 when v(out_fine80)=$&half rise=1

* FIGURES
let ts15_fast_us = (fast15 - t0) * 1e6
let ts80_fast_us = (fast80 - t0) * 1e6
let diff_fast_us = ts15_fast_us - ts80_fast_us
let ts15_fine_us = (fine15 - t0) * 1e6
let ts80_fine_us = (fine80 - t0) * 1e6
let diff_fine_us = ts15_fine_us - ts80_fine_us
print ts15_fast_us ts80_fast_us diff_fast_us ts15_fine_us ts80_fine_us diff_fine_us
.endc
.end
