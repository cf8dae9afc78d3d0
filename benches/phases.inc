* PHASE DRIVERS
* SE rises at 0.5 us, TRACK rises at 2.5 us (ISOLATE), SE falls one clock later (t0 = 2.55 us),
* PRE falls at the end of SETTLE 10 clocks after t0, and TRACK falls 40 clocks after that.
vpre_drive pre_drive 0 pwl(0 {vdd} 3.05u {vdd} 3.051u 0)
vse_drive se_drive 0 pwl(0 0 0.5u 0 0.501u {vdd} 2.55u {vdd} 2.551u 0)
vtrack_drive track_drive 0 pwl(0 0 2.5u 0 2.501u {vdd} 5.05u {vdd} 5.051u 0)
