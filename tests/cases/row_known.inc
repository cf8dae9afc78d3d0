* Known-answer stand-in for the row and the kit's flop in the row bench
* Each cell's OUT rises a set time after SE falls through VDD/2, once PRE is low. The times sit
* a known fraction of a 50 ns count past a whole count, so each code and its error are known.
.subckt didtra_row VDD VSS PLATE0 PLATE1 PLATE2 PLATE3 PRE SE TRACK FINE EN VDDV OUT0 OUT1 OUT2 OUT3
x0 PRE SE FINE VSS OUT0 known_cell ts_fast=15.025u ts_fine=70.035u
x1 PRE SE FINE VSS OUT1 known_cell ts_fast=12.51u ts_fine=45.03u
x2 PRE SE FINE VSS OUT2 known_cell ts_fast=6.035u ts_fine=25.025u
x3 PRE SE FINE VSS OUT3 known_cell ts_fast=3.02u ts_fine=23.505u
cpre PRE VSS 4f
cse SE VSS 4f
ctrack TRACK VSS 4f
cfine FINE VSS 4f
cen EN VSS 4f
rvddv VDDV VSS 1meg
rplate0 PLATE0 VSS 1meg
rplate1 PLATE1 VSS 1meg
rplate2 PLATE2 VSS 1meg
rplate3 PLATE3 VSS 1meg
.ends

* A ramp of 1 V/us from SE falling, cleared while SE is high
.subckt known_cell PRE SE FINE VSS OUT ts_fast=1u ts_fine=1u
bcharge VSS ramp i = v(SE) < 0.9 ? 1u : 0
bclear ramp VSS i = v(SE) > 0.9 ? v(ramp) / 1k : 0
cramp ramp VSS 1p
bout out_step VSS v = (v(PRE) < 0.9 && v(ramp) > (v(FINE) > 0.9 ? {ts_fine * 1e6} : {ts_fast * 1e6})) ? 1.8 : 0
rout out_step OUT 1k
cout OUT VSS 10f
.ends

* D flip-flop on XSPICE primitives
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
aflop_in [D CLK] [d_digital clk_digital] flop_adc
aflop d_digital clk_digital NULL NULL q_digital nq_digital flop_dff
aflop_out [q_digital] [Q] flop_dac
.model flop_adc adc_bridge in_low=0.9 in_high=0.9
.model flop_dff d_dff clk_delay=300p
.model flop_dac dac_bridge out_low=0 out_high=1.8
.ends
