DIDTRA model_ts converter bench: Q5's current, G5's step and the ramp on VL in each range

* CONVERTER COPY
* N4 follows the pair bench's own waveform through 1 kOhm. VL is loaded by the Schmitt block, its next
* stage, which has its own VDDV and drives a counter flop as in the cell.
.subckt converter_copy vdd n4_drive reset pre pre_b zero zero_b drain freeze fine fine_b clk vl out
vsupply vdd supply 0
rn4 n4_drive n4 1k
xconverter supply 0 n4 vl reset pre pre_b zero zero_b drain freeze fine fine_b didtra_converter
xschmitt vdd 0 vl pre vddv out didtra_schmitt
xflop clk out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
.ends

* COPIES
* The fast range at the pair's drops for the low and high Cf, and the fine range at the low one
vdd vdd 0 {vdd}
vclk clk 0 0
xfast_low vdd n4_drive_low reset pre pre_b zero zero_b drain freeze fast_fine fast_fine_b clk vl_fast_low out_fast_low converter_copy
xfast_high vdd n4_drive_high reset pre pre_b zero zero_b drain freeze fast_fine fast_fine_b clk vl_fast_high out_fast_high converter_copy
xfine_low vdd n4_drive_low reset pre pre_b zero zero_b drain freeze fine_fine fine_fine_b clk vl_fine_low out_fine_low converter_copy

.control
set num_threads=1
save vdd pre vl_fast_low vl_fast_high vl_fine_low out_fast_low out_fast_high out_fine_low
+ xfast_low.xconverter.g5 xfast_high.xconverter.g5 xfine_low.xconverter.g5
+ v.xfast_low.vsupply#branch v.xfast_high.vsupply#branch v.xfine_low.vsupply#branch
* Stop once every load has fired: 1.3 V lies above VDD/2 and below VDD at every corner.
stop when v(out_fast_low) > 1.3 when v(out_fast_high) > 1.3 when v(out_fine_low) > 1.3
tran 10n 300u 0 10n

* EDGES
* VL is read where it falls through 0.9 VDD and where the load fires, the two ends of its ramp.
let half = 0.5 * v(vdd)[0]
let upper = 0.9 * v(vdd)[0]
let failures = 0
let t_transfer = -1
meas tran t_transfer when v(pre)=$&half fall=1
foreach copy fast_low fast_high fine_low
  let t_upper_{$copy} = -1
  let t_fired_{$copy} = -1
  meas tran t_upper_{$copy} when v(vl_{$copy})=$&upper fall=1
  meas tran t_fired_{$copy} when v(out_{$copy})=$&half rise=1
  if t_transfer < 0 | t_upper_{$copy} < 0 | t_fired_{$copy} < 0
    echo "error: the load on VL of the $copy copy did not fire"
    let failures = failures + 1
  end
end

* LEVELS AT THE EDGES
if failures = 0
  let before = t_transfer - 2n
  foreach copy fast_low fast_high fine_low
    let from = t_upper_{$copy}
    let to = t_fired_{$copy}
    meas tran g5_zero_{$copy} find v(x{$copy}.xconverter.g5) at=$&before
    meas tran g5_upper_{$copy} find v(x{$copy}.xconverter.g5) at=$&from
    meas tran g5_fired_{$copy} find v(x{$copy}.xconverter.g5) at=$&to
    meas tran supply_upper_{$copy} find i(v.x{$copy}.vsupply) at=$&from
    meas tran vl_fired_{$copy} find v(vl_{$copy}) at=$&to
  end
  print upper t_transfer
  print t_upper_fast_low t_upper_fast_high t_upper_fine_low t_fired_fast_low t_fired_fast_high t_fired_fine_low
  print vl_fired_fast_low vl_fired_fast_high vl_fired_fine_low
  print g5_zero_fast_low g5_zero_fast_high g5_zero_fine_low
  print g5_upper_fast_low g5_upper_fast_high g5_upper_fine_low g5_fired_fast_low g5_fired_fast_high g5_fired_fine_low
  print supply_upper_fast_low supply_upper_fast_high supply_upper_fine_low
end
.endc
.end
