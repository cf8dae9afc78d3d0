DIDTRA model_ts pair bench: N4's drop at Cf of 15, 40 and 80 fF, with the converter on N4

* PAIR COPY
* The precharge and transfer blocks on one plate, loaded on N4 by the converter block, its next stage.
.subckt pair_copy vdd reset pre pre_b charge_b zero zero_b settle sense drain freeze fine fine_b n4 cf=15f
xplate n1 didtra_plate cf={cf}
xprecharge vdd 0 n1 n2 n3 n4 reset pre_b charge_b sense didtra_precharge
xtransfer vdd 0 n1 n2 n3 n4 settle didtra_transfer
xconverter vdd 0 n4 vl reset pre pre_b zero zero_b drain freeze fine fine_b didtra_converter
.ends

vdd vdd 0 {vdd}
xlow vdd reset pre pre_b charge_b zero zero_b settle sense drain freeze fast_fine fast_fine_b n4_low pair_copy cf={cf_low}
xmid vdd reset pre pre_b charge_b zero zero_b settle sense drain freeze fast_fine fast_fine_b n4_mid pair_copy cf={cf_mid}
xhigh vdd reset pre pre_b charge_b zero zero_b settle sense drain freeze fast_fine fast_fine_b n4_high pair_copy cf={cf_high}

.control
set num_threads=1
save vdd pre freeze n4_low n4_mid n4_high
* Stop once FREEZE has risen, since the drop is read there. 1.4 V lies above VDD/2 and below VDD at every corner.
stop when v(freeze) > 1.4
tran 2n 6u 0 2n
let half = 0.5 * v(vdd)[0]
let t_transfer = -1
let t_freeze = -1
meas tran t_transfer when v(pre)=$&half fall=1
meas tran t_freeze when v(freeze)=$&half rise=1
if t_transfer < 0 | t_freeze < 0
  echo "error: the phase lines did not switch"
else
  let before = t_transfer - 2n
  meas tran settled_low find v(n4_low) at=$&before
  meas tran settled_mid find v(n4_mid) at=$&before
  meas tran settled_high find v(n4_high) at=$&before
  meas tran held_low find v(n4_low) at=$&t_freeze
  meas tran held_mid find v(n4_mid) at=$&t_freeze
  meas tran held_high find v(n4_high) at=$&t_freeze
  let dvo_low = settled_low - held_low
  let dvo_mid = settled_mid - held_mid
  let dvo_high = settled_high - held_high
  print dvo_low dvo_mid dvo_high
  wrdata n4_waveforms v(n4_low) v(n4_high)
end
.endc
.end
