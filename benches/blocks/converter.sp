Converter block bench, fast and fine range at the 15 fF and 80 fF input drops
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include build/xschem/didtra_converter.spice
.include benches/blocks/phase_lines.inc

* SUPPLIES
vss vss 0 0
vdd_fast15 vdd_fast15 0 {vdd}
vdd_fast80 vdd_fast80 0 {vdd}
vdd_fine15 vdd_fine15 0 {vdd}
vdd_fine80 vdd_fine80 0 {vdd}

* INPUT DROPS
* dVo of the pair block at tt for Cf of 15 fF and 80 fF. Change them with the corner.
.param dvo15=0.233
.param dvo80=0.262
* N4 is held at VDD until the pair reconnects, falls by dVo within 0.3 us, then creeps down as the
* pair's weak inversion tail does.
.param scale={vdd/1.8}
.param t_connect=3u
.param t_hold=5u
.param creep1={0.010*scale}
.param creep2={0.015*scale}
vn4_fast15 n4_drive_fast15 0 pwl(0 {vdd} {t_connect} {vdd} {t_connect+0.3u} {vdd-dvo15} {t_hold} {vdd-dvo15-creep1} 150u {vdd-dvo15-creep2})
vn4_fast80 n4_drive_fast80 0 pwl(0 {vdd} {t_connect} {vdd} {t_connect+0.3u} {vdd-dvo80} {t_hold} {vdd-dvo80-creep1} 150u {vdd-dvo80-creep2})
vn4_fine15 n4_drive_fine15 0 pwl(0 {vdd} {t_connect} {vdd} {t_connect+0.3u} {vdd-dvo15} {t_hold} {vdd-dvo15-creep1} 150u {vdd-dvo15-creep2})
vn4_fine80 n4_drive_fine80 0 pwl(0 {vdd} {t_connect} {vdd} {t_connect+0.3u} {vdd-dvo80} {t_hold} {vdd-dvo80-creep1} 150u {vdd-dvo80-creep2})
rn4_fast15 n4_drive_fast15 n4_fast15 1k
rn4_fast80 n4_drive_fast80 n4_fast80 1k
rn4_fine15 n4_drive_fine15 n4_fine15 1k
rn4_fine80 n4_drive_fine80 n4_fine80 1k

* RANGE LINES
vfine_b_high fine_b_high 0 {vdd}
vfine_b_low fine_b_low 0 0
rfast_fine_b fine_b_high fast_fine_b 1k
rfine_fine_b fine_b_low fine_fine_b 1k

* CONVERTERS
xfast15 vdd_fast15 vss n4_fast15 vl_fast15 reset pre pre_b zero zero_b drain hold fast_fine_b didtra_converter
xfast80 vdd_fast80 vss n4_fast80 vl_fast80 reset pre pre_b zero zero_b drain hold fast_fine_b didtra_converter
xfine15 vdd_fine15 vss n4_fine15 vl_fine15 reset pre pre_b zero zero_b drain hold fine_fine_b didtra_converter
xfine80 vdd_fine80 vss n4_fine80 vl_fine80 reset pre pre_b zero zero_b drain hold fine_fine_b didtra_converter

* LOADS
* Schmitt trigger input, about 10 fF
xschmitt_fast15 vl_fast15 vss sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1 m=1
xschmitt_fast80 vl_fast80 vss sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1 m=1
xschmitt_fine15 vl_fine15 vss sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1 m=1
xschmitt_fine80 vl_fine80 vss sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1 m=1

.control
set num_threads=1
save v(sense) v(vdd_fast15) v(vl_fast15) v(vl_fast80) v(vl_fine15) v(vl_fine80) v(n4_fast15) v(n4_fast80)
+ v(xfast15.g5) v(xfast80.g5) v(xfine15.g5) v(xfast15.md) @m.xfast15.xq5.msky130_fd_pr__pfet_01v8[id]
+ i(vdd_fast15) i(vdd_fine15)
tran 2n 150u 0 50n

* A failed meas leaves its vector as it was, so every result starts at a sentinel and is checked.
let half = v(vdd_fast15)[0]/2
let failures = 0
let t_start = -1
let t_fast15 = -1
let t_fast80 = -1
let t_fine15 = -1
let t_fine80 = -1
meas tran t_start when v(sense)=$&half fall=1
meas tran t_fast15 when v(vl_fast15)=$&half fall=1
meas tran t_fast80 when v(vl_fast80)=$&half fall=1
meas tran t_fine15 when v(vl_fine15)=$&half fall=1
meas tran t_fine80 when v(vl_fine80)=$&half fall=1
if t_start < 0 | t_fast15 < 0 | t_fast80 < 0 | t_fine15 < 0 | t_fine80 < 0
  echo "error: VL did not cross VDD/2 in every copy"
  let failures = failures + 1
end

* RANGES AND RATIOS
let ts15_fast_us = (t_fast15 - t_start)*1e6
let ts80_fast_us = (t_fast80 - t_start)*1e6
let ts15_fine_us = (t_fine15 - t_start)*1e6
let ts80_fine_us = (t_fine80 - t_start)*1e6
let ratio_fast = ts15_fast_us/ts80_fast_us
let ratio_fine = ts15_fine_us/ts80_fine_us
let fine_over_fast = ts15_fine_us/ts15_fast_us

* COUPLING
* G5 step over N4 step from the end of SETTLE to just before HOLD, and between the two input drops
meas tran g5_start find v(xfast15.g5) at=2.98u
meas tran g5_held find v(xfast15.g5) at=4.95u
meas tran g5_held80 find v(xfast80.g5) at=4.95u
meas tran n4_start find v(n4_fast15) at=2.98u
meas tran n4_held find v(n4_fast15) at=4.95u
meas tran n4_held80 find v(n4_fast80) at=4.95u
let k = (g5_start - g5_held)/(n4_start - n4_held)
let k_between_drops = (g5_held - g5_held80)/(n4_held - n4_held80)

* Q5 CURRENT
* At the end of auto-zero, and in CONVERT
meas tran i_autozero find @m.xfast15.xq5.msky130_fd_pr__pfet_01v8[id] at=2.99u
meas tran i_convert find @m.xfast15.xq5.msky130_fd_pr__pfet_01v8[id] at=6u
let autozero_na = abs(i_autozero)*1e9
let convert_na = abs(i_convert)*1e9

* MIRROR START-UP
* Time from DRAIN rising until the mirror gate is within 5% of its value in CONVERT
meas tran md_convert find v(xfast15.md) at=6u
let md_settled = 0.95*md_convert
let t_md = -1
meas tran t_md when v(xfast15.md)=$&md_settled rise=1
if t_md < 0
  echo "error: mirror gate did not settle"
  let failures = failures + 1
end
let mirror_startup_us = (t_md - 3u)*1e6

* G5 DRIFT AFTER HOLD
meas tran g5_after_hold find v(xfine15.g5) at=5.15u
meas tran g5_after_20us find v(xfine15.g5) at=25.15u
let g5_drift_20us_mv = (g5_after_20us - g5_after_hold)*1e3

* ENERGY
* Supply charge of each converter from t0 to 1 us after VL trips
let t_fast_end = t_fast15 + 1u
let t_fine_end = t_fine15 + 1u
meas tran fast_charge integ i(vdd_fast15) from=2.5u to=$&t_fast_end
meas tran fine_charge integ i(vdd_fine15) from=2.5u to=$&t_fine_end
let energy_fast_pj = -1*fast_charge*v(vdd_fast15)[0]*1e12
let energy_fine_pj = -1*fine_charge*v(vdd_fast15)[0]*1e12

if failures = 0
  echo "ts15_fast_us = $&ts15_fast_us"
  echo "ts80_fast_us = $&ts80_fast_us"
  echo "ratio_fast = $&ratio_fast"
  echo "ts15_fine_us = $&ts15_fine_us"
  echo "ts80_fine_us = $&ts80_fine_us"
  echo "ratio_fine = $&ratio_fine"
  echo "fine_over_fast = $&fine_over_fast"
  echo "mirror_startup_us = $&mirror_startup_us"
  echo "energy_fast_pj = $&energy_fast_pj"
  echo "energy_fine_pj = $&energy_fine_pj"
end
echo "k = $&k"
echo "k_between_drops = $&k_between_drops"
echo "autozero_na = $&autozero_na"
echo "convert_na = $&convert_na"
echo "g5_drift_20us_mv = $&g5_drift_20us_mv"
.endc
.end
