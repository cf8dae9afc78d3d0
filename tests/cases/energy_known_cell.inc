* Known-answer stand-in for didtra_cell in the energy bench
* At 121 us each cell charges its plate (Cp0 + Cf) from VDD through 1 MOhm and draws 99 times
* that current again, so it takes 100 (Cp0 + Cf) VDD^2 from its supply. A 0.5 pF load behind 100 kOhm on TRACK
* takes C VDD^2 from the TRACK driver at its one rise in the counted window. OUT rises
* 5 us after each SE fall, which ends the run after the second conversion.
.subckt didtra_cell VDD VSS PLATE PRE SE TRACK FINE EN VDDV OUT
bcharge_on charge_on VSS v = time > 121u ? 1 : 0
vsense VDD switch_in 0
scharge switch_in charge charge_on VSS charge_switch
rcharge charge PLATE 1meg
fdraw VDD VSS vsense 99
rplate_leak PLATE VSS 1e15
rtrack TRACK track_load 100k
ctrack track_load VSS 0.5p
vout OUT VSS pwl(0 0 7.5u 0 7.501u 1.8 119u 1.8 119.001u 0 127.5u 0 127.501u 1.8)
.model charge_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.ends

* The flop's D pin as a plain load, since the bench gives the flop its own supply
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
cd D VGND 2f
.ends
