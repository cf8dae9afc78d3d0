DIDTRA precharge and transfer pair bench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include build/xschem/didtra_precharge.spice
.include build/xschem/didtra_transfer.spice
.include benches/blocks/phase_lines.inc

vdd vdd 0 {vdd}
vdd_one vdd_one 0 {vdd}

* PAIR WITH PLATE AND CONVERTER INPUT
* Plate as the finger model of ideal parts. N4 sees a copy of the converter input: the HOLD switch
* (on until HOLD rises), Cc of 60 fF and the MIM and Q5 gate on G5.
.subckt pair_copy VDD reset pre_b charge_b sense connect n1 n2 n4 cf=15f cp0=30f
xprecharge VDD 0 n1 n2 n3 n4 reset pre_b charge_b sense didtra_precharge
xtransfer VDD 0 n1 n2 n3 n4 connect didtra_transfer
cp0 n1 0 {cp0}
cfinger n1 finger {cf}
rfinger finger 0 500k
xhold n4 hold converter_input VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29'
+ pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
xcc converter_input gate sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33 MF=1 m=1
xgate gate VDD sky130_fd_pr__cap_mim_m3_1 W=3.3 L=3.3 MF=1 m=1
xq5 VDD gate VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad='8*0.29' as='8*0.29'
+ pd='2*(8+0.29)' ps='2*(8+0.29)' nrd='0.29/8' nrs='0.29/8' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* SIX PLATES
xc15_24 vdd reset pre_b charge_b sense connect n1_15_24 n2_15_24 n4_15_24 pair_copy cf=15f cp0=24f
xc15_30 vdd_one reset pre_b charge_b sense connect n1_15_30 n2_15_30 n4_15_30 pair_copy cf=15f cp0=30f
xc15_36 vdd reset pre_b charge_b sense connect n1_15_36 n2_15_36 n4_15_36 pair_copy cf=15f cp0=36f
xc80_24 vdd reset pre_b charge_b sense connect n1_80_24 n2_80_24 n4_80_24 pair_copy cf=80f cp0=24f
xc80_30 vdd reset pre_b charge_b sense connect n1_80_30 n2_80_30 n4_80_30 pair_copy cf=80f cp0=30f
xc80_36 vdd reset pre_b charge_b sense connect n1_80_36 n2_80_36 n4_80_36 pair_copy cf=80f cp0=36f

* Give the floating G5 copies a DC path for the operating point
.option rshunt=1e12

.control
set num_threads=1
save v(vdd) v(hold) v(n1_15_30) v(n2_15_30) i(vdd_one)
save v(n4_15_24) v(n4_15_30) v(n4_15_36) v(n4_80_24) v(n4_80_30) v(n4_80_36)
tran 1n 5.1u
let half = v(vdd)[0] / 2

* DVO, N4 AT THE END OF SETTLE MINUS N4 WHEN HOLD RISES
meas tran t_hold when v(hold)=$&half rise=1
foreach plate 15_24 15_30 15_36 80_24 80_30 80_36
  meas tran before_$plate find v(n4_$plate) at=2.999u
  meas tran after_$plate find v(n4_$plate) when v(hold)=$&half rise=1
  let dvo_$plate = 1000 * (before_$plate - after_$plate)
end

let dvo15_mv = dvo_15_30
let dvo80_mv = dvo_80_30
let dvo_delta_mv = dvo80_mv - dvo15_mv
let move_15_24 = dvo_15_24 - dvo_15_30
let move_15_36 = dvo_15_36 - dvo_15_30
let move_80_24 = dvo_80_24 - dvo_80_30
let move_80_36 = dvo_80_36 - dvo_80_30
compose moves values $&move_15_24 $&move_15_36 $&move_80_24 $&move_80_36
let cp0_move_mv = vecmax(abs(moves))

* PRECHARGE LEVELS AT 15 FF
meas tran n1_precharge_v find v(n1_15_30) at=2.499u
meas tran n2_precharge_v find v(n2_15_30) at=2.499u

* SUPPLY ENERGY OF ONE COPY, RESET TO HOLD
meas tran supply_charge integ i(vdd_one) from=0 to=t_hold
let energy_pj = -1e12 * supply_charge * v(vdd)[0]

print dvo15_mv dvo80_mv dvo_delta_mv cp0_move_mv n1_precharge_v n2_precharge_v energy_pj
.endc
.end
