* DIDTRA row of four cells sharing the phase lines and the contrast node VDDV

.subckt didtra_row VDD VSS PLATE0 PLATE1 PLATE2 PLATE3 PRE SE TRACK FINE EN VDDV OUT0 OUT1 OUT2 OUT3
x0 VDD VSS PLATE0 PRE SE TRACK FINE EN VDDV OUT0 didtra_cell
x1 VDD VSS PLATE1 PRE SE TRACK FINE EN VDDV OUT1 didtra_cell
x2 VDD VSS PLATE2 PRE SE TRACK FINE EN VDDV OUT2 didtra_cell
x3 VDD VSS PLATE3 PRE SE TRACK FINE EN VDDV OUT3 didtra_cell

* WIRE LOADS
* VDDV runs the length of the row, 200 um of metal 2
cw_vddv VDDV VSS 8f
cw_pre PRE VSS 4f
cw_se SE VSS 4f
cw_track TRACK VSS 4f
.ends
