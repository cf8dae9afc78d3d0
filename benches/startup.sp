DIDTRA start-up bench: conversions at 15 fF after a supply ramp, back to back, and after a long idle

.include build/xschem/didtra_cell.spice
.include benches/plate.inc
.include benches/harness.inc

* SUPPLY AND PHASE DRIVERS
* The drivers run from the same supply, so PRE rises with it and the cell idles in RESET.
* Conversions start at 20 us and 60 us, and SE falls 2.5 us into each. After the second the cell
* idles in RESET from 100 us, as the controller leaves it, and a third conversion starts at 1100 us.
vdd vdd 0 pwl(0 0 10u {vdd})
vpre_drive pre_drive 0 pwl(0 0 10u {vdd} 23u {vdd} 23.001u 0 57.5u 0 57.501u {vdd}
+ 63u {vdd} 63.001u 0 100u 0 100.001u {vdd} 1103u {vdd} 1103.001u 0)
vse_drive se_drive 0 pwl(0 0 20.5u 0 20.501u {vdd} 22.5u {vdd} 22.501u 0
+ 60.5u 0 60.501u {vdd} 62.5u {vdd} 62.501u 0 1100.5u 0 1100.501u {vdd} 1102.5u {vdd} 1102.501u 0)
vtrack_drive track_drive 0 pwl(0 0 22.45u 0 22.451u {vdd} 25u {vdd} 25.001u 0
+ 62.45u 0 62.451u {vdd} 65u {vdd} 65.001u 0 1102.45u 0 1102.451u {vdd} 1105u {vdd} 1105.001u 0)
vclk clk 0 0

* CELL
vcell vdd cell_vdd 0
vfast fast 0 0
xcell cell_vdd fast out pre_drive se_drive track_drive clk bench_cell cf=15f

* END OF THE THIRD CONVERSION
varmed armed 0 pwl(0 0 1102.5u 0 1102.501u 1)

.control
set num_threads=1
save vdd vcell#branch xcell.se out armed
+ xcell.xdut.settle xcell.xdut.sense xcell.xdut.zero xcell.xdut.drain
stop when v(armed) > 0.5 when v(out) > 1.3
tran 10n 1200u 0 20n
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran first_t0 when v(xcell.se)=$&half fall=1
meas tran second_t0 when v(xcell.se)=$&half fall=2
meas tran idle_t0 when v(xcell.se)=$&half fall=3
meas tran first_fired when v(out)=$&half rise=1
meas tran second_fired when v(out)=$&half rise=2
meas tran idle_fired when v(out)=$&half rise=3

* ORDER OF THE PHASE LINES
* The drain switches must open before the charge packet leaves, and Q5's diode switch before
* its drain switch closes. Both are read in the back-to-back conversion.
let from_second = second_t0 - 1e-6
meas tran settle_rise when v(xcell.xdut.settle)=$&half rise=1 td=$&from_second
meas tran sense_fall when v(xcell.xdut.sense)=$&half fall=1 td=$&from_second
meas tran zero_fall when v(xcell.xdut.zero)=$&half fall=1 td=$&from_second
meas tran drain_rise when v(xcell.xdut.drain)=$&half rise=1 td=$&from_second

* STATIC PATH IN IDLE
meas tran idle_current avg i(vcell) from=1000u to=1100u

* FIGURES
let first_ts = first_fired - first_t0
let second_ts = second_fired - second_t0
let idle_ts = idle_fired - idle_t0
let first_error_pct = 100 * abs(first_ts / second_ts - 1)
let idle_error_pct = 100 * abs(idle_ts / second_ts - 1)
let settle_to_sense_ns = (sense_fall - settle_rise) * 1e9
let zero_to_drain_ns = (drain_rise - zero_fall) * 1e9
let idle_current_na = idle_current * 1e9
echo Ts after the ramp $&first_ts s, back to back $&second_ts s, after idle $&idle_ts s
print first_error_pct idle_error_pct settle_to_sense_ns zero_to_drain_ns idle_current_na
.endc
.end
