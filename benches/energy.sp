DIDTRA energy bench: a row at 80, 80, 80 and 15 fF in each range, each cell on its own supply

.include build/xschem/didtra_cell.spice
.include benches/plate.inc

* PHASE DRIVERS
* Two conversions back to back, with SE falling at 2.5 us and at 122.5 us. The second is counted,
* so that it starts from the state that a conversion leaves behind.
vpre_drive pre_drive 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 120u 0 120.001u {vdd} 123u {vdd} 123.001u 0)
vse_drive se_drive 0 pwl(0 0 0.5u 0 0.501u {vdd} 2.5u {vdd} 2.501u 0
+ 120.5u 0 120.501u {vdd} 122.5u {vdd} 122.501u 0)
vtrack_drive track_drive 0 pwl(0 0 2.45u 0 2.451u {vdd} 5u {vdd} 5.001u 0
+ 122.45u 0 122.451u {vdd} 125u {vdd} 125.001u 0)

vdd vdd 0 {vdd}
vfast fast 0 0
vfine fine 0 {vdd}
vclk clk 0 0

* ONE CELL OF THE ROW
* The flop has the bench's supply, so only the charge of its D pin is the cell's.
.subckt energy_cell VDD FINE VDDV OUT pre_drive se_drive track_drive clk flop_vdd cf=15f
rpre pre_drive PRE 1k
rse se_drive SE 1k
rtrack track_drive TRACK 1k
xplate PLATE didtra_plate cf={cf}
xcell VDD 0 PLATE PRE SE TRACK FINE VDD VDDV OUT didtra_cell
xflop clk OUT 0 0 flop_vdd flop_vdd q sky130_fd_sc_hd__dfxtp_1
.ends

* FAST ROW
cw_fast_vddv fast_vddv 0 8f
vsupply_fast0 vdd supply_fast0 0
vsupply_fast1 vdd supply_fast1 0
vsupply_fast2 vdd supply_fast2 0
vsupply_fast3 vdd supply_fast3 0
xfast0 supply_fast0 fast fast_vddv fast_out0 pre_drive se_drive track_drive clk vdd energy_cell cf=80f
xfast1 supply_fast1 fast fast_vddv fast_out1 pre_drive se_drive track_drive clk vdd energy_cell cf=80f
xfast2 supply_fast2 fast fast_vddv fast_out2 pre_drive se_drive track_drive clk vdd energy_cell cf=80f
xfast3 supply_fast3 fast fast_vddv fast_out3 pre_drive se_drive track_drive clk vdd energy_cell cf=15f

* FINE ROW
cw_fine_vddv fine_vddv 0 8f
vsupply_fine0 vdd supply_fine0 0
vsupply_fine1 vdd supply_fine1 0
vsupply_fine2 vdd supply_fine2 0
vsupply_fine3 vdd supply_fine3 0
xfine0 supply_fine0 fine fine_vddv fine_out0 pre_drive se_drive track_drive clk vdd energy_cell cf=80f
xfine1 supply_fine1 fine fine_vddv fine_out1 pre_drive se_drive track_drive clk vdd energy_cell cf=80f
xfine2 supply_fine2 fine fine_vddv fine_out2 pre_drive se_drive track_drive clk vdd energy_cell cf=80f
xfine3 supply_fine3 fine fine_vddv fine_out3 pre_drive se_drive track_drive clk vdd energy_cell cf=15f

* END OF THE COUNT
* Bench-side flags that rise about 1.1 us after the last cell of a row fires in the second
* conversion, so the run stops once both windows are over.
varmed armed 0 pwl(0 0 122.5u 0 122.501u 1)
bfast_fired fast_fired 0 v = (v(armed) > 0.5 && v(fast_out0) > 1.3 && v(fast_out1) > 1.3 && v(fast_out2) > 1.3 && v(fast_out3) > 1.3) ? 1 : 0
bfine_fired fine_fired 0 v = (v(armed) > 0.5 && v(fine_out0) > 1.3 && v(fine_out1) > 1.3 && v(fine_out2) > 1.3 && v(fine_out3) > 1.3) ? 1 : 0
rfast_late fast_fired fast_late 1meg
cfast_late fast_late 0 1.6p
rfine_late fine_fired fine_late 1meg
cfine_late fine_late 0 1.6p

.control
set num_threads=1
save vdd pre_drive se_drive track_drive fast_late fine_late
+ vsupply_fast0#branch vsupply_fast1#branch vsupply_fast2#branch vsupply_fast3#branch
+ vsupply_fine0#branch vsupply_fine1#branch vsupply_fine2#branch vsupply_fine3#branch
+ fast_out0 fast_out1 fast_out2 fast_out3 fine_out0 fine_out1 fine_out2 fine_out3
+ xfast0.pre xfast1.pre xfast2.pre xfast3.pre xfast0.se xfast1.se xfast2.se xfast3.se
+ xfast0.track xfast1.track xfast2.track xfast3.track
+ xfine0.pre xfine1.pre xfine2.pre xfine3.pre xfine0.se xfine1.se xfine2.se xfine3.se
+ xfine0.track xfine1.track xfine2.track xfine3.track
stop when v(fast_late) > 0.5 when v(fine_late) > 0.5
tran 10n 300u 0 10n
let half = 0.5 * v(vdd)[0]

* Count the second conversion from the start of its RESET to 1 us after the last cell of the
* row fires, with the charge that the PRE, SE and TRACK drivers put into the cell's pins.
let window_start = 120e-6
let largest = 0 * vector(2)
let index = 0
foreach range fast fine
  let last = 0
  foreach cell 0 1 2 3
    meas tran fired when v({$range}_out{$cell})=$&half rise=2
    if fired > last
      let last = fired
    end
  end
  let window_end = last + 1e-6
  foreach cell 0 1 2 3
    let power = v(vdd) * i(vsupply_{$range}{$cell})
    let power = power + v(pre_drive) * (v(pre_drive) - v(x{$range}{$cell}.pre)) / 1e3
    let power = power + v(se_drive) * (v(se_drive) - v(x{$range}{$cell}.se)) / 1e3
    let power = power + v(track_drive) * (v(track_drive) - v(x{$range}{$cell}.track)) / 1e3
    meas tran energy integ power from=$&window_start to=$&window_end
    echo $range range, cell $cell: $&energy J
    if energy > largest[index]
      let largest[index] = energy
    end
  end
  let index = index + 1
end
let fast_pj = largest[0] * 1e12
let fine_pj = largest[1] * 1e12
print fast_pj fine_pj
.endc
.end
