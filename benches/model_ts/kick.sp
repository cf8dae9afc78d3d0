DIDTRA model_ts kick bench: VDDV's step as three Schmitt blocks of a row fire one after another

* ROW OF FOUR SCHMITT BLOCKS
* They share VDDV and the row's wire on it, which the script adds from the row netlist as cw_vddv.
* Cells 0 to 2 fire at 4, 5 and 6 us, when their VL falls within 10 ns, and cell 3 waits with VL at VDD.
vdd vdd 0 {vdd}
vclk clk 0 0
vpre_drive pre_drive 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
rpre pre_drive pre 1k
vvl0 vl0_drive 0 pwl(0 {vdd} 4u {vdd} 4.01u 0)
vvl1 vl1_drive 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
vvl2 vl2_drive 0 pwl(0 {vdd} 6u {vdd} 6.01u 0)
vvl3 vl3_drive 0 {vdd}
rvl0 vl0_drive vl0 1k
rvl1 vl1_drive vl1 1k
rvl2 vl2_drive vl2 1k
rvl3 vl3_drive vl3 1k
xschmitt0 vdd 0 vl0 pre vddv out0 didtra_schmitt
xschmitt1 vdd 0 vl1 pre vddv out1 didtra_schmitt
xschmitt2 vdd 0 vl2 pre vddv out2 didtra_schmitt
xschmitt3 vdd 0 vl3 pre vddv out3 didtra_schmitt
xflop0 clk out0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xflop1 clk out1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xflop2 clk out2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xflop3 clk out3 0 0 vdd vdd q3 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save vdd vddv out0 out1 out2 out3
tran 2n 7u 0 2n
let half = 0.5 * v(vdd)[0]
let failures = 0
foreach cell 0 1 2
  let fired_{$cell} = -1
  meas tran fired_{$cell} when v(out{$cell})=$&half rise=1
  if fired_{$cell} < 0
    echo "error: cell $cell of the row did not fire"
    let failures = failures + 1
  end
end
meas tran out3_high max v(out3) from=3.1u to=7u
if out3_high > $&half
  echo "error: the waiting cell fired"
  let failures = failures + 1
end
if failures = 0
  meas tran vddv_none find v(vddv) at=3.9u
  meas tran vddv_one find v(vddv) at=4.9u
  meas tran vddv_two find v(vddv) at=5.9u
  meas tran vddv_three find v(vddv) at=6.9u
  print vddv_none vddv_one vddv_two vddv_three
end
.endc
.end
