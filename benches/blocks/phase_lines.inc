* DECODED PHASE LINES
* RESET to 0.5 us, PRECHARGE to 2.5 us, SETTLE to 3 us (SE falls at t0 = 2.5 us), TRANSFER to 5 us, then CONVERT.
vreset_drive reset_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vpre_drive pre_drive 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vpre_b_drive pre_b_drive 0 pwl(0 0 3u 0 3.001u {vdd})
vcharge_b_drive charge_b_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 3u 0 3.001u {vdd})
vzero_drive zero_drive 0 pwl(0 0 0.5u 0 0.501u {vdd} 3u {vdd} 3.001u 0)
vzero_b_drive zero_b_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 3u 0 3.001u {vdd})
vsense_drive sense_drive 0 pwl(0 0 0.5u 0 0.501u {vdd} 2.5u {vdd} 2.501u 0)
vconnect_drive connect_drive 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0 3.002u 0 3.003u {vdd})
vdrain_drive drain_drive 0 pwl(0 0 3.002u 0 3.003u {vdd})
vhold_drive hold_drive 0 pwl(0 0 5u 0 5.001u {vdd})

* Each line through 1 kOhm, standing in for the decode gate that drives it
rreset reset_drive reset 1k
rpre pre_drive pre 1k
rpre_b pre_b_drive pre_b 1k
rcharge_b charge_b_drive charge_b 1k
rzero zero_drive zero 1k
rzero_b zero_b_drive zero_b 1k
rsense sense_drive sense 1k
rconnect connect_drive connect 1k
rdrain drain_drive drain 1k
rhold hold_drive hold 1k
