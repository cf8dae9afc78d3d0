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
C {devices/ipin.sym} -1400 -800 0 0 {name=p6 lab=HOLD}
C {devices/ipin.sym} -1400 -770 0 0 {name=p7 lab=FINE}
C {devices/ipin.sym} -1400 -740 0 0 {name=p8 lab=EN}
C {devices/iopin.sym} -1400 -710 0 0 {name=p9 lab=VDDV}
C {devices/opin.sym} -1400 -680 0 0 {name=p10 lab=OUT}
T {PHASE DECODE} -1100 -1000 0 0 0.4 0.4 {}
T {Decode at L 0.3 to keep the idle and disabled leakage low. The SENSE inverter alone is wide, since it drives both Cs.} -1100 -960 0 0 0.2 0.2 {}
T {enable inverter} -1060 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -790 0 0 {name=MP1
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
C {devices/lab_pin.sym} -980 -760 0 1 {name=l16 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} -1020 -790 0 0 {name=l17 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -980 -820 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -980 -790 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -710 0 0 {name=MN1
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
C {devices/lab_pin.sym} -980 -740 0 1 {name=l21 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} -1020 -710 0 0 {name=l22 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -980 -680 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -980 -710 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {PRE_B: PRE or disabled, low} -710 -850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -650 -800 0 0 {name=MP2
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
C {devices/lab_pin.sym} -630 -770 0 1 {name=l27 sig_type=std_logic lab=PRE_B_stack}
C {devices/lab_pin.sym} -670 -800 0 0 {name=l28 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} -630 -830 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -630 -800 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -650 -730 0 0 {name=MP3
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
C {devices/lab_pin.sym} -630 -700 0 1 {name=l32 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} -670 -730 0 0 {name=l33 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} -630 -760 0 1 {name=l34 sig_type=std_logic lab=PRE_B_stack}
C {devices/lab_pin.sym} -630 -730 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -650 -650 0 0 {name=MN2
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
C {devices/lab_pin.sym} -630 -680 0 1 {name=l37 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} -670 -650 0 0 {name=l38 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} -630 -620 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -630 -650 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -500 -650 0 0 {name=MN3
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
C {devices/lab_pin.sym} -480 -680 0 1 {name=l42 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} -520 -650 0 0 {name=l43 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} -480 -620 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 -650 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {PRE line} -360 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -790 0 0 {name=MP4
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
C {devices/lab_pin.sym} -280 -760 0 1 {name=l48 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -320 -790 0 0 {name=l49 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} -280 -820 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -790 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -710 0 0 {name=MN4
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
C {devices/lab_pin.sym} -280 -740 0 1 {name=l53 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -320 -710 0 0 {name=l54 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} -280 -680 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 -710 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {SE request gated by EN} -1060 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -400 0 0 {name=MP5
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
C {devices/lab_pin.sym} -980 -370 0 1 {name=l59 sig_type=std_logic lab=sense_request_b}
C {devices/lab_pin.sym} -1020 -400 0 0 {name=l60 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} -980 -430 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -980 -400 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -850 -400 0 0 {name=MP6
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
C {devices/lab_pin.sym} -830 -370 0 1 {name=l64 sig_type=std_logic lab=sense_request_b}
C {devices/lab_pin.sym} -870 -400 0 0 {name=l65 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -830 -430 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -830 -400 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -320 0 0 {name=MN5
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
C {devices/lab_pin.sym} -980 -350 0 1 {name=l69 sig_type=std_logic lab=sense_request_b}
C {devices/lab_pin.sym} -1020 -320 0 0 {name=l70 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} -980 -290 0 1 {name=l71 sig_type=std_logic lab=sense_request_b_stack}
C {devices/lab_pin.sym} -980 -320 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -250 0 0 {name=MN6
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
C {devices/lab_pin.sym} -980 -280 0 1 {name=l74 sig_type=std_logic lab=sense_request_b_stack}
C {devices/lab_pin.sym} -1020 -250 0 0 {name=l75 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -980 -220 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -980 -250 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {SENSE inverter, drives both Cs. Its pfet has L 0.3, since at 0.15 it leaked 55 nA in a disabled cell at ff and 70 C} -710 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -650 -360 0 0 {name=MP7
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
C {devices/lab_pin.sym} -630 -330 0 1 {name=l80 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -670 -360 0 0 {name=l81 sig_type=std_logic lab=SENSE_B}
C {devices/lab_pin.sym} -630 -390 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -630 -360 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -650 -280 0 0 {name=MN7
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
C {devices/lab_pin.sym} -630 -310 0 1 {name=l85 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -670 -280 0 0 {name=l86 sig_type=std_logic lab=SENSE_B}
C {devices/lab_pin.sym} -630 -250 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -630 -280 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {HOLD gated by EN} -360 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MP8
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
C {devices/lab_pin.sym} -280 -370 0 1 {name=l91 sig_type=std_logic lab=hold_enabled_b}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l92 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} -280 -430 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -400 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -150 -400 0 0 {name=MP9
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
C {devices/lab_pin.sym} -130 -370 0 1 {name=l96 sig_type=std_logic lab=hold_enabled_b}
C {devices/lab_pin.sym} -170 -400 0 0 {name=l97 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -130 -430 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -130 -400 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -320 0 0 {name=MN8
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
C {devices/lab_pin.sym} -280 -350 0 1 {name=l101 sig_type=std_logic lab=hold_enabled_b}
C {devices/lab_pin.sym} -320 -320 0 0 {name=l102 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} -280 -290 0 1 {name=l103 sig_type=std_logic lab=hold_enabled_b_stack}
C {devices/lab_pin.sym} -280 -320 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 -250 0 0 {name=MN9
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
C {devices/lab_pin.sym} -280 -280 0 1 {name=l106 sig_type=std_logic lab=hold_enabled_b_stack}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l107 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -280 -220 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 -250 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {gated HOLD} -1060 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 80 0 0 {name=MP10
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
C {devices/lab_pin.sym} -980 110 0 1 {name=l112 sig_type=std_logic lab=hold_enabled}
C {devices/lab_pin.sym} -1020 80 0 0 {name=l113 sig_type=std_logic lab=hold_enabled_b}
C {devices/lab_pin.sym} -980 50 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -980 80 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 160 0 0 {name=MN10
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
C {devices/lab_pin.sym} -980 130 0 1 {name=l117 sig_type=std_logic lab=hold_enabled}
C {devices/lab_pin.sym} -1020 160 0 0 {name=l118 sig_type=std_logic lab=hold_enabled_b}
C {devices/lab_pin.sym} -980 190 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -980 160 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {SETTLE decode: PRE line and no sense request, so the drain switches are open in RESET, SETTLE and with EN low} -710 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -650 40 0 0 {name=MP11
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
C {devices/lab_pin.sym} -630 70 0 1 {name=l123 sig_type=std_logic lab=settle_b}
C {devices/lab_pin.sym} -670 40 0 0 {name=l124 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -630 10 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -630 40 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -500 40 0 0 {name=MP12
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
C {devices/lab_pin.sym} -480 70 0 1 {name=l128 sig_type=std_logic lab=settle_b}
C {devices/lab_pin.sym} -520 40 0 0 {name=l129 sig_type=std_logic lab=sense_request_b}
C {devices/lab_pin.sym} -480 10 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 40 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -650 120 0 0 {name=MN11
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
C {devices/lab_pin.sym} -630 90 0 1 {name=l133 sig_type=std_logic lab=settle_b}
C {devices/lab_pin.sym} -670 120 0 0 {name=l134 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -630 150 0 1 {name=l135 sig_type=std_logic lab=settle_b_stack}
C {devices/lab_pin.sym} -630 120 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -650 190 0 0 {name=MN12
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
C {devices/lab_pin.sym} -630 160 0 1 {name=l138 sig_type=std_logic lab=settle_b_stack}
C {devices/lab_pin.sym} -670 190 0 0 {name=l139 sig_type=std_logic lab=sense_request_b}
C {devices/lab_pin.sym} -630 220 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -630 190 0 1 {name=l141 sig_type=std_logic lab=VSS}
T {SETTLE line, pair drain switches} -560 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 440 0 0 {name=MP13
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
C {devices/lab_pin.sym} -480 470 0 1 {name=l144 sig_type=std_logic lab=SETTLE}
C {devices/lab_pin.sym} -520 440 0 0 {name=l145 sig_type=std_logic lab=settle_b}
C {devices/lab_pin.sym} -480 410 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 440 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -500 520 0 0 {name=MN13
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
C {devices/lab_pin.sym} -480 490 0 1 {name=l149 sig_type=std_logic lab=SETTLE}
C {devices/lab_pin.sym} -520 520 0 0 {name=l150 sig_type=std_logic lab=settle_b}
C {devices/lab_pin.sym} -480 550 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 520 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {HOLD line: CONVERT only} -360 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 60 0 0 {name=MP14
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
C {devices/lab_pin.sym} -280 90 0 1 {name=l155 sig_type=std_logic lab=HOLD_LINE_stack}
C {devices/lab_pin.sym} -320 60 0 0 {name=l156 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -280 30 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 60 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -300 130 0 0 {name=MP15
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
C {devices/lab_pin.sym} -280 160 0 1 {name=l160 sig_type=std_logic lab=HOLD_LINE}
C {devices/lab_pin.sym} -320 130 0 0 {name=l161 sig_type=std_logic lab=hold_enabled_b}
C {devices/lab_pin.sym} -280 100 0 1 {name=l162 sig_type=std_logic lab=HOLD_LINE_stack}
C {devices/lab_pin.sym} -280 130 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 210 0 0 {name=MN14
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
C {devices/lab_pin.sym} -280 180 0 1 {name=l165 sig_type=std_logic lab=HOLD_LINE}
C {devices/lab_pin.sym} -320 210 0 0 {name=l166 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -280 240 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 210 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -150 210 0 0 {name=MN15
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
C {devices/lab_pin.sym} -130 180 0 1 {name=l170 sig_type=std_logic lab=HOLD_LINE}
C {devices/lab_pin.sym} -170 210 0 0 {name=l171 sig_type=std_logic lab=hold_enabled_b}
C {devices/lab_pin.sym} -130 240 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -130 210 0 1 {name=l173 sig_type=std_logic lab=VSS}
T {CHARGE_B: low in PRECHARGE and SETTLE} -1060 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 480 0 0 {name=MP16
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
C {devices/lab_pin.sym} -980 510 0 1 {name=l176 sig_type=std_logic lab=CHARGE_B}
C {devices/lab_pin.sym} -1020 480 0 0 {name=l177 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -980 450 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -980 480 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -850 410 0 0 {name=MP17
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
C {devices/lab_pin.sym} -830 440 0 1 {name=l181 sig_type=std_logic lab=CHARGE_B_stack_up}
C {devices/lab_pin.sym} -870 410 0 0 {name=l182 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -830 380 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -830 410 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -850 480 0 0 {name=MP18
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
C {devices/lab_pin.sym} -830 510 0 1 {name=l186 sig_type=std_logic lab=CHARGE_B}
C {devices/lab_pin.sym} -870 480 0 0 {name=l187 sig_type=std_logic lab=hold_enabled}
C {devices/lab_pin.sym} -830 450 0 1 {name=l188 sig_type=std_logic lab=CHARGE_B_stack_up}
C {devices/lab_pin.sym} -830 480 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 560 0 0 {name=MN16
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
C {devices/lab_pin.sym} -980 530 0 1 {name=l191 sig_type=std_logic lab=CHARGE_B}
C {devices/lab_pin.sym} -1020 560 0 0 {name=l192 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -980 590 0 1 {name=l193 sig_type=std_logic lab=CHARGE_B_stack_down}
C {devices/lab_pin.sym} -980 560 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1000 630 0 0 {name=MN17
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
C {devices/lab_pin.sym} -980 600 0 1 {name=l196 sig_type=std_logic lab=CHARGE_B_stack_down}
C {devices/lab_pin.sym} -1020 630 0 0 {name=l197 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -980 660 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -980 630 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -850 630 0 0 {name=MN18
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
C {devices/lab_pin.sym} -830 600 0 1 {name=l201 sig_type=std_logic lab=CHARGE_B_stack_down}
C {devices/lab_pin.sym} -870 630 0 0 {name=l202 sig_type=std_logic lab=hold_enabled}
C {devices/lab_pin.sym} -830 660 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -830 630 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {ZERO: Q5 auto-zero} -360 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 480 0 0 {name=MP19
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
C {devices/lab_pin.sym} -280 510 0 1 {name=l207 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} -320 480 0 0 {name=l208 sig_type=std_logic lab=CHARGE_B}
C {devices/lab_pin.sym} -280 450 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 480 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 560 0 0 {name=MN19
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
C {devices/lab_pin.sym} -280 530 0 1 {name=l212 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} -320 560 0 0 {name=l213 sig_type=std_logic lab=CHARGE_B}
C {devices/lab_pin.sym} -280 590 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 560 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {RESET: pre, not SE, not HOLD} -1060 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 900 0 0 {name=MP20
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
C {devices/lab_pin.sym} -980 930 0 1 {name=l218 sig_type=std_logic lab=RESET_stack_a}
C {devices/lab_pin.sym} -1020 900 0 0 {name=l219 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} -980 870 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -980 900 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1000 970 0 0 {name=MP21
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
C {devices/lab_pin.sym} -980 1000 0 1 {name=l223 sig_type=std_logic lab=RESET_stack_b}
C {devices/lab_pin.sym} -1020 970 0 0 {name=l224 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -980 940 0 1 {name=l225 sig_type=std_logic lab=RESET_stack_a}
C {devices/lab_pin.sym} -980 970 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1000 1040 0 0 {name=MP22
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
C {devices/lab_pin.sym} -980 1070 0 1 {name=l228 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} -1020 1040 0 0 {name=l229 sig_type=std_logic lab=hold_enabled}
C {devices/lab_pin.sym} -980 1010 0 1 {name=l230 sig_type=std_logic lab=RESET_stack_b}
C {devices/lab_pin.sym} -980 1040 0 1 {name=l231 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1120 0 0 {name=MN20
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
C {devices/lab_pin.sym} -980 1090 0 1 {name=l233 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} -1020 1120 0 0 {name=l234 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} -980 1150 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -980 1120 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -850 1120 0 0 {name=MN21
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
C {devices/lab_pin.sym} -830 1090 0 1 {name=l238 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} -870 1120 0 0 {name=l239 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -830 1150 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -830 1120 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -700 1120 0 0 {name=MN22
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
C {devices/lab_pin.sym} -680 1090 0 1 {name=l243 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} -720 1120 0 0 {name=l244 sig_type=std_logic lab=hold_enabled}
C {devices/lab_pin.sym} -680 1150 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -680 1120 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {DRAIN: TRANSFER and CONVERT until OUT rises, gated by the ZERO line itself so Q5's diode switch opens first} -360 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 900 0 0 {name=MP23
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
C {devices/lab_pin.sym} -280 930 0 1 {name=l249 sig_type=std_logic lab=DRAIN_stack_a}
C {devices/lab_pin.sym} -320 900 0 0 {name=l250 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -280 870 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 900 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -300 970 0 0 {name=MP24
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
C {devices/lab_pin.sym} -280 1000 0 1 {name=l254 sig_type=std_logic lab=DRAIN_stack_b}
C {devices/lab_pin.sym} -320 970 0 0 {name=l255 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} -280 940 0 1 {name=l256 sig_type=std_logic lab=DRAIN_stack_a}
C {devices/lab_pin.sym} -280 970 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -300 1040 0 0 {name=MP25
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
C {devices/lab_pin.sym} -280 1070 0 1 {name=l259 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} -320 1040 0 0 {name=l260 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -280 1010 0 1 {name=l261 sig_type=std_logic lab=DRAIN_stack_b}
C {devices/lab_pin.sym} -280 1040 0 1 {name=l262 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 1120 0 0 {name=MN23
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
C {devices/lab_pin.sym} -280 1090 0 1 {name=l264 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} -320 1120 0 0 {name=l265 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -280 1150 0 1 {name=l266 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 1120 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -150 1120 0 0 {name=MN24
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
C {devices/lab_pin.sym} -130 1090 0 1 {name=l269 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} -170 1120 0 0 {name=l270 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} -130 1150 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -130 1120 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MN25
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
C {devices/lab_pin.sym} 20 1090 0 1 {name=l274 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l275 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l277 sig_type=std_logic lab=VSS}
T {Open Q5 drain once fired, so a fired cell draws no standing current.} -360 1180 0 0 0.2 0.2 {}
T {FINE_B, fast range} -710 1360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -650 1410 0 0 {name=MP26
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
C {devices/lab_pin.sym} -630 1440 0 1 {name=l281 sig_type=std_logic lab=FINE_B}
C {devices/lab_pin.sym} -670 1410 0 0 {name=l282 sig_type=std_logic lab=FINE}
C {devices/lab_pin.sym} -630 1380 0 1 {name=l283 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -630 1410 0 1 {name=l284 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -650 1490 0 0 {name=MN26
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
C {devices/lab_pin.sym} -630 1460 0 1 {name=l286 sig_type=std_logic lab=FINE_B}
C {devices/lab_pin.sym} -670 1490 0 0 {name=l287 sig_type=std_logic lab=FINE}
C {devices/lab_pin.sym} -630 1520 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -630 1490 0 1 {name=l289 sig_type=std_logic lab=VSS}
T {SENSE decode: taken from the SETTLE line itself, so the charge packet leaves only once the drain switches have opened} -1060 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 1650 0 0 {name=MP27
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
C {devices/lab_pin.sym} -980 1620 0 1 {name=l400 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1020 1650 0 0 {name=l401 sig_type=std_logic lab=SETTLE}
C {devices/lab_pin.sym} -980 1680 0 1 {name=l402 sig_type=std_logic lab=settled_b}
C {devices/lab_pin.sym} -980 1650 0 1 {name=l403 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1730 0 0 {name=MN27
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
C {devices/lab_pin.sym} -980 1700 0 1 {name=l404 sig_type=std_logic lab=settled_b}
C {devices/lab_pin.sym} -1020 1730 0 0 {name=l405 sig_type=std_logic lab=SETTLE}
C {devices/lab_pin.sym} -980 1760 0 1 {name=l406 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -980 1730 0 1 {name=l407 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -800 1650 0 0 {name=MP28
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
C {devices/lab_pin.sym} -780 1620 0 1 {name=l408 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -820 1650 0 0 {name=l409 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -780 1680 0 1 {name=l410 sig_type=std_logic lab=SENSE_B}
C {devices/lab_pin.sym} -780 1650 0 1 {name=l411 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -650 1650 0 0 {name=MP29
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
C {devices/lab_pin.sym} -630 1620 0 1 {name=l412 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -670 1650 0 0 {name=l413 sig_type=std_logic lab=settled_b}
C {devices/lab_pin.sym} -630 1680 0 1 {name=l414 sig_type=std_logic lab=SENSE_B}
C {devices/lab_pin.sym} -630 1650 0 1 {name=l415 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 1730 0 0 {name=MN28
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
C {devices/lab_pin.sym} -780 1700 0 1 {name=l416 sig_type=std_logic lab=SENSE_B}
C {devices/lab_pin.sym} -820 1730 0 0 {name=l417 sig_type=std_logic lab=PRE_LINE}
C {devices/lab_pin.sym} -780 1760 0 1 {name=l418 sig_type=std_logic lab=SENSE_B_stack}
C {devices/lab_pin.sym} -780 1730 0 1 {name=l419 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -800 1800 0 0 {name=MN29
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
C {devices/lab_pin.sym} -780 1770 0 1 {name=l420 sig_type=std_logic lab=SENSE_B_stack}
C {devices/lab_pin.sym} -820 1800 0 0 {name=l421 sig_type=std_logic lab=settled_b}
C {devices/lab_pin.sym} -780 1830 0 1 {name=l422 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 1800 0 1 {name=l423 sig_type=std_logic lab=VSS}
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
C {devices/lab_pin.sym} 380 -220 0 0 {name=l320 sig_type=std_logic lab=HOLD_LINE}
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
