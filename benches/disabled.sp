DIDTRA disabled bench: supply current of a cell with EN low, from a transient

.include build/xschem/didtra_cell.spice
.include benches/plate.inc

* A failed operating point would start the latches undefined, so the current is read late in a transient
vdd vdd 0 {vdd}
vclk clk 0 0
vpre_drive pre_drive 0 {vdd}
vse_drive se_drive 0 0
vhold_drive hold_drive 0 0
rpre pre_drive pre 1k
rse se_drive se 1k
rhold hold_drive hold 1k

* CELL
vcell vdd cell_vdd 0
xplate plate didtra_plate cf=15f
xcell cell_vdd 0 plate pre se hold 0 0 vddv out didtra_cell
xflop clk out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save vcell#branch
tran 10n 40u 0 10n
meas tran current avg i(vcell) from=30u to=40u
let current_na = current * 1e9
print current_na
.endc
.end
