* DECODED PHASE LINES
* RESET to 0.5 us, PRECHARGE to 2.45 us, ISOLATE to 2.5 us (SE falls at t0 = 2.5 us), SETTLE to 3 us,
* TRANSFER to 5 us, then CONVERT. DRAIN rises 1 ns after ZERO falls, in the order that the decode sets.
vreset_drive reset_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vpre_drive pre_drive 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vpre_b_drive pre_b_drive 0 pwl(0 0 3u 0 3.001u {vdd})
vcharge_b_drive charge_b_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 3u 0 3.001u {vdd})
vzero_drive zero_drive 0 pwl(0 0 0.5u 0 0.501u {vdd} 3u {vdd} 3.001u 0)
vzero_b_drive zero_b_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 3u 0 3.001u {vdd})
vsettle_drive settle_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 2.45u 0 2.451u {vdd} 3u {vdd} 3.001u 0)
vsense_drive sense_drive 0 pwl(0 0 0.5u 0 0.501u {vdd} 2.5u {vdd} 2.501u 0)
vdrain_drive drain_drive 0 pwl(0 0 3.001u 0 3.002u {vdd})
vfreeze_drive freeze_drive 0 pwl(0 0 5u 0 5.001u {vdd})

* Each line through 1 kOhm, standing in for the decode gate that drives it
rreset reset_drive reset 1k
rpre pre_drive pre 1k
rpre_b pre_b_drive pre_b 1k
rcharge_b charge_b_drive charge_b 1k
rzero zero_drive zero 1k
rzero_b zero_b_drive zero_b 1k
rsettle settle_drive settle 1k
rsense sense_drive sense 1k
rdrain drain_drive drain 1k
rfreeze freeze_drive freeze 1k

* RANGE LINES
vfast_fine fast_fine_drive 0 0
vfast_fine_b fast_fine_b_drive 0 {vdd}
vfine_fine fine_fine_drive 0 {vdd}
vfine_fine_b fine_fine_b_drive 0 0
rfast_fine fast_fine_drive fast_fine 1k
rfast_fine_b fast_fine_b_drive fast_fine_b 1k
rfine_fine fine_fine_drive fine_fine 1k
rfine_fine_b fine_fine_b_drive fine_fine_b 1k
