DIDTRA model_ts trip bench: the Schmitt block's firing time on VL ramps of two slopes at four levels of VDDV

* TRIP COPY
* VL falls from VDD at 3 us at the slope given, and VDDV is held through 1 kOhm, once PRE has fallen,
* at the level that the kick bench found after 0, 1, 2 or 3 cells of the row had fired.
.subckt trip_copy vdd pre clk vl out level=0 slope=0.1e6
vramp ramp 0 pwl(0 {vdd} 3u {vdd} {3u + vdd / slope} 0)
rvl ramp vl 1k
vlevel level_drive 0 pwl(0 0 3u 0 3.001u {level})
rlevel level_drive vddv 1k
xschmitt vdd 0 vl pre vddv out didtra_schmitt
xflop clk out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
.ends

vdd vdd 0 {vdd}
vclk clk 0 0
vpre_drive pre_drive 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
rpre pre_drive pre 1k
xfast_0 vdd pre clk vl_fast_0 out_fast_0 trip_copy level={level_0} slope={slope_fast}
xfast_1 vdd pre clk vl_fast_1 out_fast_1 trip_copy level={level_1} slope={slope_fast}
xfast_2 vdd pre clk vl_fast_2 out_fast_2 trip_copy level={level_2} slope={slope_fast}
xfast_3 vdd pre clk vl_fast_3 out_fast_3 trip_copy level={level_3} slope={slope_fast}
xfine_0 vdd pre clk vl_fine_0 out_fine_0 trip_copy level={level_0} slope={slope_fine}
xfine_1 vdd pre clk vl_fine_1 out_fine_1 trip_copy level={level_1} slope={slope_fine}
xfine_2 vdd pre clk vl_fine_2 out_fine_2 trip_copy level={level_2} slope={slope_fine}
xfine_3 vdd pre clk vl_fine_3 out_fine_3 trip_copy level={level_3} slope={slope_fine}

.control
set num_threads=1
save vdd vl_fast_0 vl_fast_1 vl_fast_2 vl_fast_3 vl_fine_0 vl_fine_1 vl_fine_2 vl_fine_3
+ out_fast_0 out_fast_1 out_fast_2 out_fast_3 out_fine_0 out_fine_1 out_fine_2 out_fine_3
* Stop once every copy has fired: 1.3 V lies above VDD/2 and below VDD at every corner.
stop when v(out_fast_0) > 1.3 when v(out_fast_1) > 1.3 when v(out_fast_2) > 1.3 when v(out_fast_3) > 1.3
+ when v(out_fine_0) > 1.3 when v(out_fine_1) > 1.3 when v(out_fine_2) > 1.3 when v(out_fine_3) > 1.3
tran 10n 400u 0 10n
let half = 0.5 * v(vdd)[0]
let upper = 0.9 * v(vdd)[0]
let failures = 0
foreach copy fast_0 fast_1 fast_2 fast_3 fine_0 fine_1 fine_2 fine_3
  let t_upper_{$copy} = -1
  let t_fired_{$copy} = -1
  meas tran t_upper_{$copy} when v(vl_{$copy})=$&upper fall=1
  meas tran t_fired_{$copy} when v(out_{$copy})=$&half rise=1
  if t_upper_{$copy} < 0 | t_fired_{$copy} < 0
    echo "error: the $copy copy did not fire"
    let failures = failures + 1
  end
end
if failures = 0
  print upper
  print t_upper_fast_0 t_upper_fast_1 t_upper_fast_2 t_upper_fast_3
  print t_upper_fine_0 t_upper_fine_1 t_upper_fine_2 t_upper_fine_3
  print t_fired_fast_0 t_fired_fast_1 t_fired_fast_2 t_fired_fast_3
  print t_fired_fine_0 t_fired_fine_1 t_fired_fine_2 t_fired_fine_3
end
.endc
.end
