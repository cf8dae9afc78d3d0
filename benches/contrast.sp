DIDTRA contrast bench: a 15 fF cell beside three 80 fF ridges against a row at 15 fF throughout

.include spice/didtra_row.spice
.include build/xschem/didtra_cell.spice
.include benches/plate.inc
.include benches/phases.inc

.param fine=0
vdd vdd 0 {vdd}
vfine fine 0 {fine*vdd}
ven en 0 {vdd}
vclk clk 0 0

* ROW WITH THREE RIDGE NEIGHBOURS
xridge_plate0 ridge_plate0 didtra_plate cf=80f
xridge_plate1 ridge_plate1 didtra_plate cf=80f
xridge_plate2 ridge_plate2 didtra_plate cf=80f
xridge_plate3 ridge_plate3 didtra_plate cf=15f
rridge_pre pre_drive ridge_pre 1k
rridge_se se_drive ridge_se 1k
rridge_track track_drive ridge_track 1k
xridge vdd 0 ridge_plate0 ridge_plate1 ridge_plate2 ridge_plate3 ridge_pre ridge_se ridge_track fine en
+ ridge_vddv ridge_out0 ridge_out1 ridge_out2 ridge_out3 didtra_row
xridge_flop0 clk ridge_out0 0 0 vdd vdd ridge_q0 sky130_fd_sc_hd__dfxtp_1
xridge_flop1 clk ridge_out1 0 0 vdd vdd ridge_q1 sky130_fd_sc_hd__dfxtp_1
xridge_flop2 clk ridge_out2 0 0 vdd vdd ridge_q2 sky130_fd_sc_hd__dfxtp_1
xridge_flop3 clk ridge_out3 0 0 vdd vdd ridge_q3 sky130_fd_sc_hd__dfxtp_1

* ROW OF VALLEYS
xvalley_plate0 valley_plate0 didtra_plate cf=15f
xvalley_plate1 valley_plate1 didtra_plate cf=15f
xvalley_plate2 valley_plate2 didtra_plate cf=15f
xvalley_plate3 valley_plate3 didtra_plate cf=15f
rvalley_pre pre_drive valley_pre 1k
rvalley_se se_drive valley_se 1k
rvalley_track track_drive valley_track 1k
xvalley vdd 0 valley_plate0 valley_plate1 valley_plate2 valley_plate3 valley_pre valley_se valley_track fine en
+ valley_vddv valley_out0 valley_out1 valley_out2 valley_out3 didtra_row
xvalley_flop0 clk valley_out0 0 0 vdd vdd valley_q0 sky130_fd_sc_hd__dfxtp_1
xvalley_flop1 clk valley_out1 0 0 vdd vdd valley_q1 sky130_fd_sc_hd__dfxtp_1
xvalley_flop2 clk valley_out2 0 0 vdd vdd valley_q2 sky130_fd_sc_hd__dfxtp_1
xvalley_flop3 clk valley_out3 0 0 vdd vdd valley_q3 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save vdd ridge_se valley_se ridge_out3 valley_out3 ridge_vddv valley_vddv
* Stop once both measured cells have fired: 1.3 V lies above VDD/2 and below VDD at every corner.
stop when v(ridge_out3) > 1.3 when v(valley_out3) > 1.3
tran 10n 250u 0 10n
let half = 0.5 * v(vdd)[0]
meas tran ridge_t0 when v(ridge_se)=$&half fall=1
meas tran valley_t0 when v(valley_se)=$&half fall=1
meas tran ridge_fired when v(ridge_out3)=$&half rise=1
meas tran valley_fired when v(valley_out3)=$&half rise=1

* FIGURES
let ts_with_ridges = ridge_fired - ridge_t0
let ts_valleys = valley_fired - valley_t0
let gain_pct = 100 * (ts_with_ridges / ts_valleys - 1)
print gain_pct
.endc
.end
