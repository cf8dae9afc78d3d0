DIDTRA disabled bench: supply current of a cell whose EN falls after a conversion, from a transient

.include build/xschem/didtra_cell.spice
.include benches/plate.inc
.include benches/phases.inc

* A failed operating point would start the latches undefined, so the current is read late in a transient.
* The cell converts once at 15 fF in the fast range, EN falls at 40 us and the current is taken
* from 60 us to 80 us, so every node that a conversion leaves behind has to settle.
vdd vdd 0 {vdd}
vclk clk 0 0
ven_drive en_drive 0 pwl(0 {vdd} 40u {vdd} 40.001u 0)
rpre pre_drive pre 1k
rse se_drive se 1k
rtrack track_drive track 1k
ren en_drive en 1k

* CELL
vcell vdd cell_vdd 0
xplate plate didtra_plate cf=15f
xcell cell_vdd 0 plate pre se track 0 en vddv out didtra_cell
xflop clk out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save vdd vcell#branch out
tran 10n 80u 0 10n
let half = 0.5 * v(vdd)[0]
meas tran fired when v(out)=$&half rise=1
meas tran current avg i(vcell) from=60u to=80u
let current_na = current * 1e9
echo the cell fired at $&fired s
print current_na
.endc
.end
