* Known-answer stand-in for didtra_cell in the edge bench
* From SE falling through VDD/2 the cell charges its plate (Cp0 + Cf) with 4.5 nA, so the plate
* reaches 1 V after 10 us at 15 fF and 30 fF, and OUT rises there once PRE is low. SE high clears
* the plate, and PRE high holds OUT low. OUT follows the plate on a ramp 0.1 V wide, since a step
* would land on the next time point, up to 30 ns late.
.subckt didtra_cell VDD VSS PLATE PRE SE TRACK FINE EN VDDV OUT
bcharge VSS PLATE i = (v(SE) < 0.9 && v(PLATE) < 1.5) ? 4.5n : 0
bclear PLATE VSS i = v(SE) > 0.9 ? v(PLATE) / 1k : 0
bplate_high plate_high VSS v = min(max((v(PLATE) - 1) * 10 + 0.5, 0), 1)
bpre_low pre_low VSS v = min(max((0.9 - v(PRE)) * 5 + 0.5, 0), 1)
bout out_step VSS v = 1.8 * v(plate_high) * v(pre_low)
rout out_step OUT 1k
cout OUT VSS 10f
cpre PRE VSS 4f
cse SE VSS 4f
ctrack TRACK VSS 4f
cen EN VSS 4f
rvddv VDDV VSS 1meg
.ends

* The flop's D pin as a plain load
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
cd D VGND 2f
.ends
