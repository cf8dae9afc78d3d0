* PHASE DRIVERS
* SE falls (t0) at 2.5 us, PRE falls at the end of SETTLE 10 clocks later and HOLD rises again 40 clocks after that.
vpre_drive pre_drive 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vse_drive se_drive 0 pwl(0 0 0.5u 0 0.501u {vdd} 2.5u {vdd} 2.501u 0)
vhold_drive hold_drive 0 pwl(0 0 2.5u 0 2.501u {vdd} 3u {vdd} 3.001u 0 5u 0 5.001u {vdd})
