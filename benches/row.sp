DIDTRA row bench: the row with its controller in Icarus, Cf of 15, 22, 40 and 80 fF

.include spice/didtra_row.spice
.include build/xschem/didtra_cell.spice
.include benches/plate.inc

.param fine=0
vdd vdd 0 {vdd}

* CLOCK AND REQUESTS
vclk clk 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
vrst_n rst_n 0 pwl(0 0 100n 0 101n {vdd})
vstart start 0 pwl(0 0 160n 0 161n {vdd} 210n {vdd} 211n 0)
vfine_req fine_req 0 {fine*vdd}
venable enable 0 {vdd}

* ROW AND ITS PLATES
xplate0 plate0 didtra_plate cf=15f
xplate1 plate1 didtra_plate cf=22f
xplate2 plate2 didtra_plate cf=40f
xplate3 plate3 didtra_plate cf=80f
rpre pre_drive pre 1k
rse se_drive se 1k
rtrack track_drive track 1k
rfine fine_drive fine 1k
ren en_drive en 1k
xrow vdd 0 plate0 plate1 plate2 plate3 pre se track fine en vddv out0 out1 out2 out3 didtra_row

* COUNTER FLOPS
xflop0 clk out0 0 0 vdd vdd fired0 sky130_fd_sc_hd__dfxtp_1
xflop1 clk out1 0 0 vdd vdd fired1 sky130_fd_sc_hd__dfxtp_1
xflop2 clk out2 0 0 vdd vdd fired2 sky130_fd_sc_hd__dfxtp_1
xflop3 clk out3 0 0 vdd vdd fired3 sky130_fd_sc_hd__dfxtp_1

* CONTROLLER
* Keep in_low equal to in_high: an unknown state on a rising clock gives Icarus two posedges.
aadc [fired3 fired2 fired1 fired0 enable fine_req start rst_n clk]
+ [dfired3 dfired2 dfired1 dfired0 denable dfine_req dstart drst_n dclk] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2}
acontrol [dfired3 dfired2 dfired1 dfired0 denable dfine_req dstart drst_n dclk]
+ [dpre dse dtrack dfine den dbusy ddone dov3 dov2 dov1 dov0
+ dcode0_b11 dcode0_b10 dcode0_b9 dcode0_b8 dcode0_b7 dcode0_b6 dcode0_b5 dcode0_b4 dcode0_b3 dcode0_b2
+ dcode0_b1 dcode0_b0 dcode1_b11 dcode1_b10 dcode1_b9 dcode1_b8 dcode1_b7 dcode1_b6 dcode1_b5 dcode1_b4
+ dcode1_b3 dcode1_b2 dcode1_b1 dcode1_b0 dcode2_b11 dcode2_b10 dcode2_b9 dcode2_b8 dcode2_b7 dcode2_b6
+ dcode2_b5 dcode2_b4 dcode2_b3 dcode2_b2 dcode2_b1 dcode2_b0 dcode3_b11 dcode3_b10 dcode3_b9 dcode3_b8
+ dcode3_b7 dcode3_b6 dcode3_b5 dcode3_b4 dcode3_b3 dcode3_b2 dcode3_b1 dcode3_b0]
+ didtra_control
.model didtra_control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/didtra_control.vvp"]
adrive [dpre dse dtrack dfine den ddone dov3 dov2 dov1 dov0]
+ [pre_drive se_drive track_drive fine_drive en_drive done ov3 ov2 ov1 ov0] level
acode [dcode0_b11 dcode0_b10 dcode0_b9 dcode0_b8 dcode0_b7 dcode0_b6 dcode0_b5 dcode0_b4 dcode0_b3 dcode0_b2 dcode0_b1 dcode0_b0
+ dcode1_b11 dcode1_b10 dcode1_b9 dcode1_b8 dcode1_b7 dcode1_b6 dcode1_b5 dcode1_b4 dcode1_b3 dcode1_b2
+ dcode1_b1 dcode1_b0 dcode2_b11 dcode2_b10 dcode2_b9 dcode2_b8 dcode2_b7 dcode2_b6 dcode2_b5 dcode2_b4
+ dcode2_b3 dcode2_b2 dcode2_b1 dcode2_b0 dcode3_b11 dcode3_b10 dcode3_b9 dcode3_b8 dcode3_b7 dcode3_b6
+ dcode3_b5 dcode3_b4 dcode3_b3 dcode3_b2 dcode3_b1 dcode3_b0]
+ [code0_b11 code0_b10 code0_b9 code0_b8 code0_b7 code0_b6 code0_b5 code0_b4 code0_b3 code0_b2 code0_b1 code0_b0
+ code1_b11 code1_b10 code1_b9 code1_b8 code1_b7 code1_b6 code1_b5 code1_b4 code1_b3 code1_b2
+ code1_b1 code1_b0 code2_b11 code2_b10 code2_b9 code2_b8 code2_b7 code2_b6 code2_b5 code2_b4
+ code2_b3 code2_b2 code2_b1 code2_b0 code3_b11 code3_b10 code3_b9 code3_b8 code3_b7 code3_b6
+ code3_b5 code3_b4 code3_b3 code3_b2 code3_b1 code3_b0] level
.model level dac_bridge out_low=0 out_high={vdd}

* END OF CONVERSION
* The run stops shortly after DONE, since the clocked flops cost most of its time.
* The codes are read 5 ns after DONE, because they and DONE come from the same clock edge.
rdone_late done done_late 1k
cdone_late done_late 0 20p

* Trapezoidal integration takes a third less time than Gear with the flops' fast internal edges, and a
* relative tolerance of 3e-3 takes 45% less again. At tt in the fine range the codes moved by at most
* 0.8% against 1e-3 and the code error stayed under 1 LSB, since code and Ts come from the same run.
.option method=trap reltol=3e-3

.control
set num_threads=1
save vdd v(se) v(done) v(done_late) v(out0) v(out1) v(out2) v(out3) v(ov0) v(ov1) v(ov2) v(ov3) v(code0_b11) v(code0_b10) v(code0_b9) v(code0_b8) v(code0_b7) v(code0_b6) v(code0_b5) v(code0_b4) v(code0_b3) v(code0_b2) v(code0_b1) v(code0_b0) v(code1_b11) v(code1_b10) v(code1_b9) v(code1_b8) v(code1_b7) v(code1_b6) v(code1_b5) v(code1_b4) v(code1_b3) v(code1_b2) v(code1_b1) v(code1_b0) v(code2_b11) v(code2_b10) v(code2_b9) v(code2_b8) v(code2_b7) v(code2_b6) v(code2_b5) v(code2_b4) v(code2_b3) v(code2_b2) v(code2_b1) v(code2_b0) v(code3_b11) v(code3_b10) v(code3_b9) v(code3_b8) v(code3_b7) v(code3_b6) v(code3_b5) v(code3_b4) v(code3_b3) v(code3_b2) v(code3_b1) v(code3_b0)
* Stop at 0.8 V, below VDD/2 at every corner and about 12 ns after DONE.
stop when v(done_late) > 0.8
tran 5n 220u 0 10n
let half = 0.5 * v(vdd)[0]
meas tran t0 when v(se)=$&half fall=1
meas tran tdone when v(done)=$&half rise=1
let tread = tdone + 5e-9
let code_error_lsb = 0
let code_step_lsb = 4095
foreach cell 0 1 2 3
  let code = 0
  foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
    meas tran level find v(code{$cell}_b{$bit}) at=$&tread
    let code = code + (level gt half) * 2^$bit
  end
  meas tran over find v(ov$cell) at=$&tread
  meas tran fired when v(out$cell)=$&half rise=1
  let ts_counts = (fired - t0) / 50e-9
  let error = abs(code - ts_counts)
  if error > code_error_lsb
    let code_error_lsb = error
  end
  echo cell $cell code $&code overflow $&over Ts $&ts_counts counts
  if $cell > 0
    let step = (previous - code) * (over lt half) * (previous_over lt half)
    if step < code_step_lsb
      let code_step_lsb = step
    end
  end
  let previous = code
  let previous_over = over
end
print code_error_lsb code_step_lsb
.endc
.end
