DIDTRA controller in ngspice through d_cosim and Icarus

* CLOCK AND CONTROL INPUTS
* Counter edge n (SE falling is edge 0) is the clock edge at 2675.5 ns + n * 50 ns.
vclk clk 0 pulse(0 1.8 25n 1n 1n 24n 50n)
vrst_n rst_n 0 pwl(0 0 100n 0 101n 1.8)
vstart start 0 pwl(0 0 160n 0 161n 1.8 210n 1.8 211n 0)
vfine_req fine_req 0 1.8
venable enable 0 1.8

* FIRED STANDS FOR THE EXTERNAL FLOPS
* FIRED rising between counter edges n and n+1 reads code n: 11, 17, 30 and 60.
vfired0 fired0 0 pwl(0 0 3250n 0 3251n 1.8)
vfired1 fired1 0 pwl(0 0 3550n 0 3551n 1.8)
vfired2 fired2 0 pwl(0 0 4200n 0 4201n 1.8)
vfired3 fired3 0 pwl(0 0 5700n 0 5701n 1.8)

* ANALOG TO DIGITAL
* Keep in_low equal to in_high: an unknown state on a rising clock gives Icarus two posedges.
aadc [fired3 fired2 fired1 fired0 enable fine_req start rst_n clk]
+ [dfired3 dfired2 dfired1 dfired0 denable dfine_req dstart drst_n dclk] threshold
.model threshold adc_bridge in_low=0.9 in_high=0.9

* CONTROLLER
* Input list is digital_in[8] down to 0, output list digital_out[58] down to 0.
acontrol [dfired3 dfired2 dfired1 dfired0 denable dfine_req dstart drst_n dclk]
+ [dpre dse dtrack dfine den dbusy ddone dov3 dov2 dov1 dov0
+ dcode0_b11 dcode0_b10 dcode0_b9 dcode0_b8 dcode0_b7 dcode0_b6 dcode0_b5 dcode0_b4 dcode0_b3
+ dcode0_b2 dcode0_b1 dcode0_b0 dcode1_b11 dcode1_b10 dcode1_b9 dcode1_b8 dcode1_b7 dcode1_b6
+ dcode1_b5 dcode1_b4 dcode1_b3 dcode1_b2 dcode1_b1 dcode1_b0 dcode2_b11 dcode2_b10 dcode2_b9
+ dcode2_b8 dcode2_b7 dcode2_b6 dcode2_b5 dcode2_b4 dcode2_b3 dcode2_b2 dcode2_b1 dcode2_b0
+ dcode3_b11 dcode3_b10 dcode3_b9 dcode3_b8 dcode3_b7 dcode3_b6 dcode3_b5 dcode3_b4 dcode3_b3
+ dcode3_b2 dcode3_b1 dcode3_b0]
+ didtra_control
.model didtra_control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/didtra_control.vvp"]

* DIGITAL TO ANALOG
adac [dpre dse dtrack dfine den dbusy ddone dov3 dov2 dov1 dov0]
+ [pre se track fine en busy done ov3 ov2 ov1 ov0] level18
acode [dcode0_b11
+ dcode0_b10 dcode0_b9 dcode0_b8 dcode0_b7 dcode0_b6 dcode0_b5 dcode0_b4 dcode0_b3 dcode0_b2
+ dcode0_b1 dcode0_b0 dcode1_b11 dcode1_b10 dcode1_b9 dcode1_b8 dcode1_b7 dcode1_b6 dcode1_b5
+ dcode1_b4 dcode1_b3 dcode1_b2 dcode1_b1 dcode1_b0 dcode2_b11 dcode2_b10 dcode2_b9 dcode2_b8
+ dcode2_b7 dcode2_b6 dcode2_b5 dcode2_b4 dcode2_b3 dcode2_b2 dcode2_b1 dcode2_b0 dcode3_b11
+ dcode3_b10 dcode3_b9 dcode3_b8 dcode3_b7 dcode3_b6 dcode3_b5 dcode3_b4 dcode3_b3 dcode3_b2
+ dcode3_b1 dcode3_b0]
+ [code0_b11
+ code0_b10 code0_b9 code0_b8 code0_b7 code0_b6 code0_b5 code0_b4 code0_b3 code0_b2 code0_b1
+ code0_b0 code1_b11 code1_b10 code1_b9 code1_b8 code1_b7 code1_b6 code1_b5 code1_b4 code1_b3
+ code1_b2 code1_b1 code1_b0 code2_b11 code2_b10 code2_b9 code2_b8 code2_b7 code2_b6 code2_b5
+ code2_b4 code2_b3 code2_b2 code2_b1 code2_b0 code3_b11 code3_b10 code3_b9 code3_b8 code3_b7
+ code3_b6 code3_b5 code3_b4 code3_b3 code3_b2 code3_b1 code3_b0] level18
.model level18 dac_bridge out_low=0 out_high=1.8

.control
set num_threads=1
option noinit
tran 1n 6.2u
let failures = 0

* EDGE TIMES
* TRACK rises at the start of ISOLATE and falls at the start of CONVERT.
let se_rise = -1
let se_fall = -1
let track_rise = -1
let pre_fall = -1
let track_fall = -1
let done_rise = -1
meas tran se_rise when v(se)=0.9 rise=1
meas tran se_fall when v(se)=0.9 fall=1
meas tran track_rise when v(track)=0.9 rise=1
meas tran pre_fall when v(pre)=0.9 fall=1
meas tran track_fall when v(track)=0.9 fall=1
meas tran done_rise when v(done)=0.9 rise=1
if se_rise < 0 | se_fall < 0 | track_rise < 0 | pre_fall < 0 | track_fall < 0 | done_rise < 0
  echo error: an edge of SE, TRACK, PRE or DONE is missing
  let failures = failures + 1
end
let se_rise_ns = se_rise * 1e9
let se_fall_ns = se_fall * 1e9
let track_rise_ns = track_rise * 1e9
let pre_fall_ns = pre_fall * 1e9
let track_fall_ns = track_fall * 1e9
let done_rise_ns = done_rise * 1e9
echo se_rise_ns = $&se_rise_ns
echo se_fall_ns = $&se_fall_ns
echo track_rise_ns = $&track_rise_ns
echo pre_fall_ns = $&pre_fall_ns
echo track_fall_ns = $&track_fall_ns
echo done_rise_ns = $&done_rise_ns

* CODES AND OVERFLOW AT 6.1 US
foreach cell 0 1 2 3
  let code = 0
  let weight = 2048
  foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
    let level = -1
    meas tran level find v(code{$cell}_b{$bit}) at=6.1u
    if level < 0
      echo error: code{$cell} bit {$bit} not measured
      let failures = failures + 1
    end
    if level > 0.9
      let code = code + weight
    end
    let weight = weight / 2
  end
  echo code{$cell} = $&code
  let level = -1
  meas tran level find v(ov{$cell}) at=6.1u
  if level < 0
    echo error: overflow{$cell} not measured
    let failures = failures + 1
  end
  let flag = level > 0.9
  echo overflow{$cell} = $&flag
end

if failures > 0
  quit 1
end
quit 0
.endc
.end
