v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PINS} -1400 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1400 -950 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1400 -920 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -1400 -890 0 0 {name=p3 lab=PLATE}
C {devices/ipin.sym} -1400 -860 0 0 {name=p4 lab=PRE}
C {devices/ipin.sym} -1400 -830 0 0 {name=p5 lab=SE}
C {devices/ipin.sym} -1400 -800 0 0 {name=p6 lab=TRACK}
C {devices/ipin.sym} -1400 -770 0 0 {name=p7 lab=FINE}
C {devices/ipin.sym} -1400 -740 0 0 {name=p8 lab=EN}
C {devices/iopin.sym} -1400 -710 0 0 {name=p9 lab=VDDV}
C {devices/opin.sym} -1400 -680 0 0 {name=p10 lab=OUT}
T {PHASE DECODE} -1100 -1000 0 0 0.4 0.4 {}
T {Six phases in a cyclic Gray code on PRE, SE and TRACK. Every decoded line keeps a term on a steady input across each boundary, so it cannot glitch whatever the edge rate. No state element: a latch would power up in either state.} -1100 -970 0 0 0.2 0.2 {}
T {Decode at L 0.3 to keep the idle and disabled leakage low. The SENSE inverter alone is wide, since it drives both Cs.} -1100 -945 0 0 0.2 0.2 {}
T {enable inverter} -1100 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1040 -820 0 0 {name=MP1
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1020 -790 0 1 {name=ld1 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} -1020 -850 0 1 {name=ld2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1060 -820 0 0 {name=ld3 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -1020 -820 0 1 {name=ld4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -930 -820 0 0 {name=MN1
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -910 -850 0 1 {name=ld5 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} -910 -790 0 1 {name=ld6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -950 -820 0 0 {name=ld7 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -910 -820 0 1 {name=ld8 sig_type=std_logic lab=VSS}
T {TRACK inverter} -750 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -690 -820 0 0 {name=MP2
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -670 -790 0 1 {name=ld9 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} -670 -850 0 1 {name=ld10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -710 -820 0 0 {name=ld11 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} -670 -820 0 1 {name=ld12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -580 -820 0 0 {name=MN2
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -560 -850 0 1 {name=ld13 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} -560 -790 0 1 {name=ld14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -600 -820 0 0 {name=ld15 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} -560 -820 0 1 {name=ld16 sig_type=std_logic lab=VSS}
T {PRE_B: high in TRANSFER and CONVERT} -400 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 -820 0 0 {name=MP3
L=0.3
W=2.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -320 -790 0 1 {name=ld17 sig_type=std_logic lab=PRE_B_stack_a}
C {devices/lab_pin.sym} -320 -850 0 1 {name=ld18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -360 -820 0 0 {name=ld19 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} -320 -820 0 1 {name=ld20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -230 -820 0 0 {name=MP4
L=0.3
W=2.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -210 -790 0 1 {name=ld21 sig_type=std_logic lab=PRE_B_stack_b}
C {devices/lab_pin.sym} -210 -850 0 1 {name=ld22 sig_type=std_logic lab=PRE_B_stack_a}
C {devices/lab_pin.sym} -250 -820 0 0 {name=ld23 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} -210 -820 0 1 {name=ld24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -120 -820 0 0 {name=MP5
L=0.3
W=2.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -100 -790 0 1 {name=ld25 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} -100 -850 0 1 {name=ld26 sig_type=std_logic lab=PRE_B_stack_b}
C {devices/lab_pin.sym} -140 -820 0 0 {name=ld27 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} -100 -820 0 1 {name=ld28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -340 -710 0 0 {name=MN3
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -320 -740 0 1 {name=ld29 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} -320 -680 0 1 {name=ld30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -360 -710 0 0 {name=ld31 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} -320 -710 0 1 {name=ld32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -230 -710 0 0 {name=MN4
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -210 -740 0 1 {name=ld33 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} -210 -680 0 1 {name=ld34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -250 -710 0 0 {name=ld35 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} -210 -710 0 1 {name=ld36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -120 -710 0 0 {name=MN5
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -100 -740 0 1 {name=ld37 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} -100 -680 0 1 {name=ld38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 -710 0 0 {name=ld39 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} -100 -710 0 1 {name=ld40 sig_type=std_logic lab=VSS}
T {PRE line} -1100 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1040 -610 0 0 {name=MP6
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1020 -580 0 1 {name=ld41 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -1020 -640 0 1 {name=ld42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1060 -610 0 0 {name=ld43 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} -1020 -610 0 1 {name=ld44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -930 -610 0 0 {name=MN6
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -910 -640 0 1 {name=ld45 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -910 -580 0 1 {name=ld46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -950 -610 0 0 {name=ld47 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} -910 -610 0 1 {name=ld48 sig_type=std_logic lab=VSS}
T {CHARGE_B: low in PRECHARGE, ISOLATE and SETTLE} -750 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -690 -610 0 0 {name=MP7
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -670 -580 0 1 {name=ld49 sig_type=std_logic lab=CHARGE_B}
C {devices/lab_pin.sym} -670 -640 0 1 {name=ld50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -710 -610 0 0 {name=ld51 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -670 -610 0 1 {name=ld52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -580 -610 0 0 {name=MP8
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -560 -580 0 1 {name=ld53 sig_type=std_logic lab=CHARGE_B}
C {devices/lab_pin.sym} -560 -640 0 1 {name=ld54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -600 -610 0 0 {name=ld55 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} -560 -610 0 1 {name=ld56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -470 -610 0 0 {name=MP9
L=0.3
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -450 -580 0 1 {name=ld57 sig_type=std_logic lab=CHARGE_B_stack_up}
C {devices/lab_pin.sym} -450 -640 0 1 {name=ld58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -490 -610 0 0 {name=ld59 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} -450 -610 0 1 {name=ld60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -690 -500 0 0 {name=MP10
L=0.3
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -670 -470 0 1 {name=ld61 sig_type=std_logic lab=CHARGE_B}
C {devices/lab_pin.sym} -670 -530 0 1 {name=ld62 sig_type=std_logic lab=CHARGE_B_stack_up}
C {devices/lab_pin.sym} -710 -500 0 0 {name=ld63 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} -670 -500 0 1 {name=ld64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -580 -500 0 0 {name=MN7
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -560 -530 0 1 {name=ld65 sig_type=std_logic lab=CHARGE_B_stack_a}
C {devices/lab_pin.sym} -560 -470 0 1 {name=ld66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -600 -500 0 0 {name=ld67 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -560 -500 0 1 {name=ld68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -470 -500 0 0 {name=MN8
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -450 -530 0 1 {name=ld69 sig_type=std_logic lab=CHARGE_B_stack_b}
C {devices/lab_pin.sym} -450 -470 0 1 {name=ld70 sig_type=std_logic lab=CHARGE_B_stack_a}
C {devices/lab_pin.sym} -490 -500 0 0 {name=ld71 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} -450 -500 0 1 {name=ld72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -690 -390 0 0 {name=MN9
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -670 -420 0 1 {name=ld73 sig_type=std_logic lab=CHARGE_B}
C {devices/lab_pin.sym} -670 -360 0 1 {name=ld74 sig_type=std_logic lab=CHARGE_B_stack_b}
C {devices/lab_pin.sym} -710 -390 0 0 {name=ld75 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} -670 -390 0 1 {name=ld76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -580 -390 0 0 {name=MN10
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -560 -420 0 1 {name=ld77 sig_type=std_logic lab=CHARGE_B}
C {devices/lab_pin.sym} -560 -360 0 1 {name=ld78 sig_type=std_logic lab=CHARGE_B_stack_b}
C {devices/lab_pin.sym} -600 -390 0 0 {name=ld79 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} -560 -390 0 1 {name=ld80 sig_type=std_logic lab=VSS}
T {ZERO: Q5 auto-zero} -400 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 -500 0 0 {name=MP11
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -320 -470 0 1 {name=ld81 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} -320 -530 0 1 {name=ld82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -360 -500 0 0 {name=ld83 sig_type=std_logic lab=CHARGE_B}
C {devices/lab_pin.sym} -320 -500 0 1 {name=ld84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -230 -500 0 0 {name=MN11
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -210 -530 0 1 {name=ld85 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} -210 -470 0 1 {name=ld86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -250 -500 0 0 {name=ld87 sig_type=std_logic lab=CHARGE_B}
C {devices/lab_pin.sym} -210 -500 0 1 {name=ld88 sig_type=std_logic lab=VSS}
T {SENSE decode: PRECHARGE and ISOLATE} -1100 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1040 -400 0 0 {name=MP12
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1020 -370 0 1 {name=ld89 sig_type=std_logic lab=SENSE_B}
C {devices/lab_pin.sym} -1020 -430 0 1 {name=ld90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1060 -400 0 0 {name=ld91 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} -1020 -400 0 1 {name=ld92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -930 -400 0 0 {name=MP13
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -910 -370 0 1 {name=ld93 sig_type=std_logic lab=SENSE_B}
C {devices/lab_pin.sym} -910 -430 0 1 {name=ld94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -950 -400 0 0 {name=ld95 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} -910 -400 0 1 {name=ld96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -820 -400 0 0 {name=MN12
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -800 -430 0 1 {name=ld97 sig_type=std_logic lab=SENSE_B}
C {devices/lab_pin.sym} -800 -370 0 1 {name=ld98 sig_type=std_logic lab=SENSE_B_stack}
C {devices/lab_pin.sym} -840 -400 0 0 {name=ld99 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} -800 -400 0 1 {name=ld100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1040 -290 0 0 {name=MN13
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1020 -320 0 1 {name=ld101 sig_type=std_logic lab=SENSE_B_stack}
C {devices/lab_pin.sym} -1020 -260 0 1 {name=ld102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1060 -290 0 0 {name=ld103 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} -1020 -290 0 1 {name=ld104 sig_type=std_logic lab=VSS}
T {SENSE inverter, drives both Cs. Its pfet has L 0.3, since at 0.15 it leaked 55 nA in a disabled cell at ff and 70 C} -400 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 -290 0 0 {name=MP14
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -320 -260 0 1 {name=ld105 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -320 -320 0 1 {name=ld106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -360 -290 0 0 {name=ld107 sig_type=std_logic lab=SENSE_B}
C {devices/lab_pin.sym} -320 -290 0 1 {name=ld108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -230 -290 0 0 {name=MN14
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -210 -320 0 1 {name=ld109 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -210 -260 0 1 {name=ld110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -250 -290 0 0 {name=ld111 sig_type=std_logic lab=SENSE_B}
C {devices/lab_pin.sym} -210 -290 0 1 {name=ld112 sig_type=std_logic lab=VSS}
T {SETTLE or TRANSFER: holds RESET low while PRE falls} -750 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -690 -180 0 0 {name=MP15
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -670 -150 0 1 {name=ld113 sig_type=std_logic lab=settle_or_transfer_stack_a}
C {devices/lab_pin.sym} -670 -210 0 1 {name=ld114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -710 -180 0 0 {name=ld115 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} -670 -180 0 1 {name=ld116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -580 -180 0 0 {name=MP16
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -560 -150 0 1 {name=ld117 sig_type=std_logic lab=settle_or_transfer_stack_b}
C {devices/lab_pin.sym} -560 -210 0 1 {name=ld118 sig_type=std_logic lab=settle_or_transfer_stack_a}
C {devices/lab_pin.sym} -600 -180 0 0 {name=ld119 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} -560 -180 0 1 {name=ld120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -470 -180 0 0 {name=MP17
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -450 -150 0 1 {name=ld121 sig_type=std_logic lab=settle_or_transfer}
C {devices/lab_pin.sym} -450 -210 0 1 {name=ld122 sig_type=std_logic lab=settle_or_transfer_stack_b}
C {devices/lab_pin.sym} -490 -180 0 0 {name=ld123 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} -450 -180 0 1 {name=ld124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -690 -70 0 0 {name=MN15
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -670 -100 0 1 {name=ld125 sig_type=std_logic lab=settle_or_transfer}
C {devices/lab_pin.sym} -670 -40 0 1 {name=ld126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -710 -70 0 0 {name=ld127 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} -670 -70 0 1 {name=ld128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -580 -70 0 0 {name=MN16
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -560 -100 0 1 {name=ld129 sig_type=std_logic lab=settle_or_transfer}
C {devices/lab_pin.sym} -560 -40 0 1 {name=ld130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -600 -70 0 0 {name=ld131 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} -560 -70 0 1 {name=ld132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -470 -70 0 0 {name=MN17
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -450 -100 0 1 {name=ld133 sig_type=std_logic lab=settle_or_transfer}
C {devices/lab_pin.sym} -450 -40 0 1 {name=ld134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -490 -70 0 0 {name=ld135 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} -450 -70 0 1 {name=ld136 sig_type=std_logic lab=VSS}
T {RESET: neither charging, converting nor settling} -1100 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1040 -80 0 0 {name=MP18
L=0.3
W=2.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1020 -50 0 1 {name=ld137 sig_type=std_logic lab=RESET_stack_a}
C {devices/lab_pin.sym} -1020 -110 0 1 {name=ld138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1060 -80 0 0 {name=ld139 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} -1020 -80 0 1 {name=ld140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -930 -80 0 0 {name=MP19
L=0.3
W=2.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -910 -50 0 1 {name=ld141 sig_type=std_logic lab=RESET_stack_b}
C {devices/lab_pin.sym} -910 -110 0 1 {name=ld142 sig_type=std_logic lab=RESET_stack_a}
C {devices/lab_pin.sym} -950 -80 0 0 {name=ld143 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} -910 -80 0 1 {name=ld144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -820 -80 0 0 {name=MP20
L=0.3
W=2.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -800 -50 0 1 {name=ld145 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} -800 -110 0 1 {name=ld146 sig_type=std_logic lab=RESET_stack_b}
C {devices/lab_pin.sym} -840 -80 0 0 {name=ld147 sig_type=std_logic lab=settle_or_transfer}
C {devices/lab_pin.sym} -800 -80 0 1 {name=ld148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1040 30 0 0 {name=MN18
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1020 0 0 1 {name=ld149 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} -1020 60 0 1 {name=ld150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1060 30 0 0 {name=ld151 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} -1020 30 0 1 {name=ld152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -930 30 0 0 {name=MN19
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -910 0 0 1 {name=ld153 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} -910 60 0 1 {name=ld154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -950 30 0 0 {name=ld155 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} -910 30 0 1 {name=ld156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -820 30 0 0 {name=MN20
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -800 0 0 1 {name=ld157 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} -800 60 0 1 {name=ld158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -840 30 0 0 {name=ld159 sig_type=std_logic lab=settle_or_transfer}
C {devices/lab_pin.sym} -800 30 0 1 {name=ld160 sig_type=std_logic lab=VSS}
T {SETTLE decode: RESET or PRE with TRACK, so the drain switches are open in RESET, ISOLATE, SETTLE and with EN low} -400 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 -80 0 0 {name=MP21
L=0.3
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -320 -50 0 1 {name=ld161 sig_type=std_logic lab=settle_b_stack}
C {devices/lab_pin.sym} -320 -110 0 1 {name=ld162 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -360 -80 0 0 {name=ld163 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} -320 -80 0 1 {name=ld164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -230 -80 0 0 {name=MP22
L=0.3
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -210 -50 0 1 {name=ld165 sig_type=std_logic lab=settle_b_stack}
C {devices/lab_pin.sym} -210 -110 0 1 {name=ld166 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -250 -80 0 0 {name=ld167 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} -210 -80 0 1 {name=ld168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -120 -80 0 0 {name=MP23
L=0.3
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -100 -50 0 1 {name=ld169 sig_type=std_logic lab=settle_b}
C {devices/lab_pin.sym} -100 -110 0 1 {name=ld170 sig_type=std_logic lab=settle_b_stack}
C {devices/lab_pin.sym} -140 -80 0 0 {name=ld171 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} -100 -80 0 1 {name=ld172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -340 30 0 0 {name=MN21
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -320 0 0 1 {name=ld173 sig_type=std_logic lab=settle_b}
C {devices/lab_pin.sym} -320 60 0 1 {name=ld174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -360 30 0 0 {name=ld175 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} -320 30 0 1 {name=ld176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -230 30 0 0 {name=MN22
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -210 0 0 1 {name=ld177 sig_type=std_logic lab=settle_b}
C {devices/lab_pin.sym} -210 60 0 1 {name=ld178 sig_type=std_logic lab=settle_b_stack_down}
C {devices/lab_pin.sym} -250 30 0 0 {name=ld179 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} -210 30 0 1 {name=ld180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -120 30 0 0 {name=MN23
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -100 0 0 1 {name=ld181 sig_type=std_logic lab=settle_b_stack_down}
C {devices/lab_pin.sym} -100 60 0 1 {name=ld182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 30 0 0 {name=ld183 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} -100 30 0 1 {name=ld184 sig_type=std_logic lab=VSS}
T {SETTLE line, pair drain switches} -750 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -690 140 0 0 {name=MP24
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -670 170 0 1 {name=ld185 sig_type=std_logic lab=SETTLE}
C {devices/lab_pin.sym} -670 110 0 1 {name=ld186 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -710 140 0 0 {name=ld187 sig_type=std_logic lab=settle_b}
C {devices/lab_pin.sym} -670 140 0 1 {name=ld188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -580 140 0 0 {name=MN24
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -560 110 0 1 {name=ld189 sig_type=std_logic lab=SETTLE}
C {devices/lab_pin.sym} -560 170 0 1 {name=ld190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -600 140 0 0 {name=ld191 sig_type=std_logic lab=settle_b}
C {devices/lab_pin.sym} -560 140 0 1 {name=ld192 sig_type=std_logic lab=VSS}
T {FREEZE line: CONVERT only} -1100 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1040 240 0 0 {name=MP25
L=0.3
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1020 270 0 1 {name=ld193 sig_type=std_logic lab=FREEZE_stack}
C {devices/lab_pin.sym} -1020 210 0 1 {name=ld194 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1060 240 0 0 {name=ld195 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -1020 240 0 1 {name=ld196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -930 240 0 0 {name=MP26
L=0.3
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -910 270 0 1 {name=ld197 sig_type=std_logic lab=FREEZE}
C {devices/lab_pin.sym} -910 210 0 1 {name=ld198 sig_type=std_logic lab=FREEZE_stack}
C {devices/lab_pin.sym} -950 240 0 0 {name=ld199 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} -910 240 0 1 {name=ld200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -820 240 0 0 {name=MN25
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -800 210 0 1 {name=ld201 sig_type=std_logic lab=FREEZE}
C {devices/lab_pin.sym} -800 270 0 1 {name=ld202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -840 240 0 0 {name=ld203 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -800 240 0 1 {name=ld204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1040 350 0 0 {name=MN26
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1020 320 0 1 {name=ld205 sig_type=std_logic lab=FREEZE}
C {devices/lab_pin.sym} -1020 380 0 1 {name=ld206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1060 350 0 0 {name=ld207 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} -1020 350 0 1 {name=ld208 sig_type=std_logic lab=VSS}
T {DRAIN: TRANSFER and CONVERT until OUT rises, gated by the ZERO line itself so Q5's diode switch opens first} -400 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 240 0 0 {name=MP27
L=0.3
W=2.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -320 270 0 1 {name=ld209 sig_type=std_logic lab=DRAIN_stack_a}
C {devices/lab_pin.sym} -320 210 0 1 {name=ld210 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -360 240 0 0 {name=ld211 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -320 240 0 1 {name=ld212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -230 240 0 0 {name=MP28
L=0.3
W=2.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -210 270 0 1 {name=ld213 sig_type=std_logic lab=DRAIN_stack_b}
C {devices/lab_pin.sym} -210 210 0 1 {name=ld214 sig_type=std_logic lab=DRAIN_stack_a}
C {devices/lab_pin.sym} -250 240 0 0 {name=ld215 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} -210 240 0 1 {name=ld216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -120 240 0 0 {name=MP29
L=0.3
W=2.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -100 270 0 1 {name=ld217 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} -100 210 0 1 {name=ld218 sig_type=std_logic lab=DRAIN_stack_b}
C {devices/lab_pin.sym} -140 240 0 0 {name=ld219 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -100 240 0 1 {name=ld220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -340 350 0 0 {name=MN27
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -320 320 0 1 {name=ld221 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} -320 380 0 1 {name=ld222 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -360 350 0 0 {name=ld223 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -320 350 0 1 {name=ld224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -230 350 0 0 {name=MN28
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -210 320 0 1 {name=ld225 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} -210 380 0 1 {name=ld226 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -250 350 0 0 {name=ld227 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} -210 350 0 1 {name=ld228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -120 350 0 0 {name=MN29
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -100 320 0 1 {name=ld229 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} -100 380 0 1 {name=ld230 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 350 0 0 {name=ld231 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -100 350 0 1 {name=ld232 sig_type=std_logic lab=VSS}
T {FINE_B, fast range} -750 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -690 350 0 0 {name=MP30
L=0.3
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -670 380 0 1 {name=ld233 sig_type=std_logic lab=FINE_B}
C {devices/lab_pin.sym} -670 320 0 1 {name=ld234 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -710 350 0 0 {name=ld235 sig_type=std_logic lab=FINE}
C {devices/lab_pin.sym} -670 350 0 1 {name=ld236 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -580 350 0 0 {name=MN30
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -560 320 0 1 {name=ld237 sig_type=std_logic lab=FINE_B}
C {devices/lab_pin.sym} -560 380 0 1 {name=ld238 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -600 350 0 0 {name=ld239 sig_type=std_logic lab=FINE}
C {devices/lab_pin.sym} -560 350 0 1 {name=ld240 sig_type=std_logic lab=VSS}
T {BLOCKS} 300 -1000 0 0 0.4 0.4 {}
C {didtra_precharge.sym} 500 -900 0 0 {name=xprecharge}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l292 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -880 0 0 {name=l293 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -860 0 0 {name=l294 sig_type=std_logic lab=PLATE}
C {devices/lab_pin.sym} 380 -840 0 0 {name=l295 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 380 -820 0 0 {name=l296 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l297 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 380 -780 0 0 {name=l298 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 380 -760 0 0 {name=l299 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 380 -740 0 0 {name=l300 sig_type=std_logic lab=CHARGE_B}
C {devices/lab_pin.sym} 380 -720 0 0 {name=l301 sig_type=std_logic lab=SENSE}
C {didtra_transfer.sym} 500 -620 0 0 {name=xtransfer}
C {devices/lab_pin.sym} 380 -620 0 0 {name=l303 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -580 0 0 {name=l305 sig_type=std_logic lab=PLATE}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l306 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 380 -540 0 0 {name=l307 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 380 -520 0 0 {name=l308 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l309 sig_type=std_logic lab=SETTLE}
C {didtra_converter.sym} 500 -400 0 0 {name=xconverter}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l311 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -380 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l313 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 380 -340 0 0 {name=l314 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l315 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l316 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l317 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l318 sig_type=std_logic lab=CHARGE_B}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l319 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l320 sig_type=std_logic lab=FREEZE}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l321 sig_type=std_logic lab=FINE}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l322 sig_type=std_logic lab=FINE_B}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l323 sig_type=std_logic lab=VL}
C {didtra_schmitt.sym} 500 0 0 0 {name=xschmitt}
C {devices/lab_pin.sym} 380 0 0 0 {name=l325 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 20 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 40 0 0 {name=l327 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 380 60 0 0 {name=l328 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} 380 80 0 0 {name=l329 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 620 0 0 1 {name=l330 sig_type=std_logic lab=OUT}
