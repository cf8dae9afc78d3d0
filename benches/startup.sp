DIDTRA start-up bench: two conversions at 15 fF after the supply ramps from 0 V

.include build/xschem/didtra_cell.spice
.include benches/plate.inc
.include benches/harness.inc

* SUPPLY AND PHASE DRIVERS
* The drivers run from the same supply, so PRE rises with it and the cell idles in RESET.
* Conversions start at 20 us and 60 us, and SE falls 2.5 us into each.
vdd vdd 0 pwl(0 0 10u {vdd})
vpre_drive pre_drive 0 pwl(0 0 10u {vdd} 23u {vdd} 23.001u 0 57.5u 0 57.501u {vdd}
+ 63u {vdd} 63.001u 0)
vse_drive se_drive 0 pwl(0 0 20.5u 0 20.501u {vdd} 22.5u {vdd} 22.501u 0
+ 60.5u 0 60.501u {vdd} 62.5u {vdd} 62.501u 0)
vhold_drive hold_drive 0 pwl(0 0 22.5u 0 22.501u {vdd} 23u {vdd} 23.001u 0 25u 0 25.001u {vdd}
+ 57.5u {vdd} 57.501u 0 62.5u 0 62.501u {vdd} 63u {vdd} 63.001u 0 65u 0 65.001u {vdd})
vclk clk 0 0

* CELL
vfast fast 0 0
xcell vdd fast out pre_drive se_drive hold_drive clk bench_cell cf=15f

.control
set num_threads=1
save vdd xcell.se out
tran 10n 100u 0 10n
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran first_t0 when v(xcell.se)=$&half fall=1
meas tran second_t0 when v(xcell.se)=$&half fall=2
meas tran first_fired when v(out)=$&half rise=1
meas tran second_fired when v(out)=$&half rise=2

* FIGURES
let first_ts = first_fired - first_t0
let second_ts = second_fired - second_t0
let first_error_pct = 100 * abs(first_ts / second_ts - 1)
echo Ts of the first conversion $&first_ts s, of the second $&second_ts s
print first_error_pct
.endc
.end
