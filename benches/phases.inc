* PHASE DRIVERS
* SE rises at 0.5 us, TRACK rises at 2.45 us (ISOLATE), SE falls one clock later (t0 = 2.5 us),
* PRE falls at the end of SETTLE 10 clocks after t0, and TRACK falls 40 clocks after that.
vpre_drive pre_drive 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vse_drive se_drive 0 pwl(0 0 0.5u 0 0.501u {vdd} 2.5u {vdd} 2.501u 0)
vtrack_drive track_drive 0 pwl(0 0 2.45u 0 2.451u {vdd} 5u {vdd} 5.001u 0)
