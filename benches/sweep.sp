DIDTRA Cf sweep: Ts against Cf in the range {fine}, for the datasheet's curves

.include build/xschem/didtra_cell.spice
.include benches/plate.inc
.include benches/harness.inc
.include benches/phases.inc

.param fine=0
vdd vdd 0 {vdd}
vfine fine 0 {fine*vdd}
vclk clk 0 0

* CELLS
xc10 vdd fine out_c10 pre_drive se_drive track_drive clk bench_cell cf=10f
xc15 vdd fine out_c15 pre_drive se_drive track_drive clk bench_cell cf=15f
xc22 vdd fine out_c22 pre_drive se_drive track_drive clk bench_cell cf=22f
xc30 vdd fine out_c30 pre_drive se_drive track_drive clk bench_cell cf=30f
xc40 vdd fine out_c40 pre_drive se_drive track_drive clk bench_cell cf=40f
xc55 vdd fine out_c55 pre_drive se_drive track_drive clk bench_cell cf=55f
xc80 vdd fine out_c80 pre_drive se_drive track_drive clk bench_cell cf=80f
xc100 vdd fine out_c100 pre_drive se_drive track_drive clk bench_cell cf=100f

.control
set num_threads=1
save vdd xc15.se out_c10 out_c15 out_c22 out_c30 out_c40 out_c55 out_c80 out_c100
* Stop once every cell has fired: 1.3 V lies above VDD/2 and below VDD at every corner.
stop when v(out_c10) > 1.3 when v(out_c15) > 1.3 when v(out_c22) > 1.3 when v(out_c30) > 1.3 when v(out_c40) > 1.3 when v(out_c55) > 1.3 when v(out_c80) > 1.3 when v(out_c100) > 1.3
tran 10n 250u 0 30n
let half = 0.5 * v(vdd)[0]
meas tran t0 when v(xc15.se)=$&half fall=1
foreach cf 10 15 22 30 40 55 80 100
  meas tran fired when v(out_c$cf)=$&half rise=1
  let ts_us = (fired - t0) * 1e6
  echo ts_{$cf}_us = $&ts_us
end
.endc
.end
