DIDTRA model_ts cell bench: Ts of the extracted cell at the low finger capacitance, in the range of the run

vdd vdd 0 {vdd}
vclk clk 0 0
vrange range 0 {fine * vdd}
xcell vdd range out pre_drive se_drive track_drive clk bench_cell cf={cf_low}

.control
set num_threads=1
save vdd xcell.se out
* Stop once the cell has fired: 1.3 V lies above VDD/2 and below VDD at every corner.
stop when v(out) > 1.3
tran 10n 300u 0 30n
let half = 0.5 * v(vdd)[0]
let t0 = -1
let fired = -1
meas tran t0 when v(xcell.se)=$&half fall=1
meas tran fired when v(out)=$&half rise=1
if t0 < 0 | fired < 0
  echo "error: the cell did not fire"
else
  let ts_us = (fired - t0) * 1e6
  print ts_us
end
.endc
.end
