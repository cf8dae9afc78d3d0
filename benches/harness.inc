* One cell on its own plate, pins and VDDV, OUT into a counter flop with its clock held
.subckt bench_cell VDD FINE OUT pre_drive se_drive track_drive clk cf=15f cp0=30f
rpre pre_drive PRE 1k
rse se_drive SE 1k
rtrack track_drive TRACK 1k
xplate PLATE didtra_plate cf={cf} cp0={cp0}
xdut VDD 0 PLATE PRE SE TRACK FINE VDD VDDV OUT didtra_cell
xflop clk OUT 0 0 VDD VDD q sky130_fd_sc_hd__dfxtp_1
.ends
