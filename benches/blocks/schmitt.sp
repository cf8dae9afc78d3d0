* DIDTRA Schmitt block bench: contrast rows of four cells on one VDDV, fast and fine VL slopes

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/didtra_schmitt.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.temp 27
.param t0=2.55u slope_fast=0.1e6 slope_fine=0.022e6 ridge=1.3
.option method=gear

vdd vdd 0 {vdd}
vclk clk 0 0

* PHASE LINES
vpre_drive pre_drive 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0)
rpre pre_drive pre 1k

* CONVERTER STAND-IN RAMPS
vramp_fast ramp_fast 0 pwl(0 {vdd} {t0} {vdd} {t0 + vdd/slope_fast} 0)
vramp_fast_ridge ramp_fast_ridge 0 pwl(0 {vdd} {t0} {vdd} {t0 + vdd/(ridge*slope_fast)} 0)
vramp_fine ramp_fine 0 pwl(0 {vdd} {t0} {vdd} {t0 + vdd/slope_fine} 0)
vramp_fine_ridge ramp_fine_ridge 0 pwl(0 {vdd} {t0} {vdd} {t0 + vdd/(ridge*slope_fine)} 0)

* ROW OF FOUR CELLS ON ONE VDDV
.subckt contrast_row vdd pre clk ridge valley vddv vl4 out4
vsupply1 supply1 0 {vdd}
vsupply2 supply2 0 {vdd}
vsupply3 supply3 0 {vdd}
vsupply4 supply4 0 {vdd}
rvl1 ridge vl1 1k
rvl2 ridge vl2 1k
rvl3 ridge vl3 1k
rvl4 valley vl4 1k
xschmitt1 supply1 0 vl1 pre vddv out1 didtra_schmitt
xschmitt2 supply2 0 vl2 pre vddv out2 didtra_schmitt
xschmitt3 supply3 0 vl3 pre vddv out3 didtra_schmitt
xschmitt4 supply4 0 vl4 pre vddv out4 didtra_schmitt
xflop1 clk out1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xflop2 clk out2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xflop3 clk out3 0 0 vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xflop4 clk out4 0 0 vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
cwire vddv 0 8f
.ends

* ROWS: A WITH THREE RIDGES FIRING FIRST, B ALL AT THE VALLEY SLOPE
xfast_a vdd pre clk ramp_fast_ridge ramp_fast vddv_fast_a vl_fast_a out_fast_a contrast_row
xfast_b vdd pre clk ramp_fast ramp_fast vddv_fast_b vl_fast_b out_fast_b contrast_row
xfine_a vdd pre clk ramp_fine_ridge ramp_fine vddv_fine_a vl_fine_a out_fine_a contrast_row
xfine_b vdd pre clk ramp_fine ramp_fine vddv_fine_b vl_fine_b out_fine_b contrast_row

.control
set num_threads=1
save v(vdd) v(vddv_fast_a) v(vl_fast_a) v(vl_fast_b) v(out_fast_a) v(out_fast_b) i(v.xfast_a.vsupply4)
+ v(vddv_fine_a) v(vl_fine_a) v(vl_fine_b) v(out_fine_a) v(out_fine_b) i(v.xfine_a.vsupply4)
tran 10n 100u

let t0 = 2.55e-6
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* FAST RANGE
let trip_a_fast = -1
let trip_b_fast = -1
let rise_fast = -1
meas tran trip_a_fast when v(out_fast_a)=$&half rise=1
meas tran trip_b_fast when v(out_fast_b)=$&half rise=1
meas tran rise_fast trig v(out_fast_a) val=$&low rise=1 targ v(out_fast_a) val=$&high rise=1
if trip_a_fast < 0 or trip_b_fast < 0 or rise_fast < 0
  echo "error: fast range cell did not trip"
else
  let before = trip_a_fast - 0.1e-6
  let after = trip_a_fast + 1e-6
  meas tran vtl_fast find v(vl_fast_b) at=$&trip_b_fast
  meas tran vtl_contrast_fast find v(vl_fast_a) at=$&trip_a_fast
  meas tran vddv_lift_fast find v(vddv_fast_a) at=$&before
  meas tran bump_fast max v(out_fast_a) from=3e-6 to=$&before
  meas tran charge_fast integ i(v.xfast_a.vsupply4) from=2e-6 to=$&after
  let ts_a_fast_us = (trip_a_fast - t0)*1e6
  let ts_b_fast_us = (trip_b_fast - t0)*1e6
  let gain_fast_pct = 100*(ts_a_fast_us/ts_b_fast_us - 1)
  let energy_fast_pj = -charge_fast*v(vdd)[0]*1e12
  let out_bump_fast_mv = bump_fast*1e3
  let out_rise_fast_ns = rise_fast*1e9
  print ts_a_fast_us ts_b_fast_us gain_fast_pct vtl_fast vtl_contrast_fast vddv_lift_fast energy_fast_pj out_bump_fast_mv out_rise_fast_ns
end

* FINE RANGE
let trip_a_fine = -1
let trip_b_fine = -1
let rise_fine = -1
meas tran trip_a_fine when v(out_fine_a)=$&half rise=1
meas tran trip_b_fine when v(out_fine_b)=$&half rise=1
meas tran rise_fine trig v(out_fine_a) val=$&low rise=1 targ v(out_fine_a) val=$&high rise=1
if trip_a_fine < 0 or trip_b_fine < 0 or rise_fine < 0
  echo "error: fine range cell did not trip"
else
  let before = trip_a_fine - 0.1e-6
  let after = trip_a_fine + 1e-6
  meas tran vtl_fine find v(vl_fine_b) at=$&trip_b_fine
  meas tran vtl_contrast_fine find v(vl_fine_a) at=$&trip_a_fine
  meas tran vddv_lift_fine find v(vddv_fine_a) at=$&before
  meas tran bump_fine max v(out_fine_a) from=3e-6 to=$&before
  meas tran charge_fine integ i(v.xfine_a.vsupply4) from=2e-6 to=$&after
  let ts_a_fine_us = (trip_a_fine - t0)*1e6
  let ts_b_fine_us = (trip_b_fine - t0)*1e6
  let gain_fine_pct = 100*(ts_a_fine_us/ts_b_fine_us - 1)
  let energy_fine_pj = -charge_fine*v(vdd)[0]*1e12
  let out_bump_fine_mv = bump_fine*1e3
  let out_rise_fine_ns = rise_fine*1e9
  print ts_a_fine_us ts_b_fine_us gain_fine_pct vtl_fine vtl_contrast_fine vddv_lift_fine energy_fine_pj out_bump_fine_mv out_rise_fine_ns
end
.endc
.end
