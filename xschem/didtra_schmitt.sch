v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -720 0 0 {name=p3 lab=VL}
C {devices/ipin.sym} -400 -680 0 0 {name=p4 lab=PRE}
C {devices/iopin.sym} -400 -640 0 0 {name=p5 lab=VDDV}
C {devices/opin.sym} -400 -600 0 0 {name=p6 lab=OUT}
T {STARVED PULL-UP} 0 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -780 0 0 {name=Mstarve1
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 20 -810 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l2 lab=pullup}
C {devices/lab_pin.sym} 20 -780 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -20 -780 0 0 {name=l4 lab=VDDV}
T {gate on VDDV, 4 fingers: starved enough for 30% contrast at tt, still fires at slow} 70 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 330 -780 0 0 {name=Mstarve2
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 350 -810 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 350 -750 0 1 {name=l6 lab=pullup}
C {devices/lab_pin.sym} 350 -780 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 310 -780 0 0 {name=l8 lab=VDDV}
T {gate on VDDV, 4 fingers: starved enough for 30% contrast at tt, still fires at slow} 400 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -780 0 0 {name=Mstarve3
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 680 -810 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 680 -750 0 1 {name=l10 lab=pullup}
C {devices/lab_pin.sym} 680 -780 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 640 -780 0 0 {name=l12 lab=VDDV}
T {gate on VDDV, 4 fingers: starved enough for 30% contrast at tt, still fires at slow} 730 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 990 -780 0 0 {name=Mstarve4
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 1010 -810 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1010 -750 0 1 {name=l14 lab=pullup}
C {devices/lab_pin.sym} 1010 -780 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 970 -780 0 0 {name=l16 lab=VDDV}
T {gate on VDDV, 4 fingers: starved enough for 30% contrast at tt, still fires at slow} 1060 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=Minput1
W=0.42
L=1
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
C {devices/lab_pin.sym} 20 -510 0 1 {name=l33 lab=pullup}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l34 lab=trip}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l36 lab=VL}
T {narrow L=1 fingers put VTL near VDD/2 against high Vtp} 70 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 330 -480 0 0 {name=Minput2
W=0.42
L=1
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
C {devices/lab_pin.sym} 350 -510 0 1 {name=l37 lab=pullup}
C {devices/lab_pin.sym} 350 -450 0 1 {name=l38 lab=trip}
C {devices/lab_pin.sym} 350 -480 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 310 -480 0 0 {name=l40 lab=VL}
T {narrow L=1 fingers put VTL near VDD/2 against high Vtp} 400 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -480 0 0 {name=Minput3
W=0.42
L=1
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
C {devices/lab_pin.sym} 680 -510 0 1 {name=l41 lab=pullup}
C {devices/lab_pin.sym} 680 -450 0 1 {name=l42 lab=trip}
C {devices/lab_pin.sym} 680 -480 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 640 -480 0 0 {name=l44 lab=VL}
T {narrow L=1 fingers put VTL near VDD/2 against high Vtp} 730 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 990 -480 0 0 {name=Minput4
W=0.42
L=1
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
C {devices/lab_pin.sym} 1010 -510 0 1 {name=l45 lab=pullup}
C {devices/lab_pin.sym} 1010 -450 0 1 {name=l46 lab=trip}
C {devices/lab_pin.sym} 1010 -480 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 970 -480 0 0 {name=l48 lab=VL}
T {narrow L=1 fingers put VTL near VDD/2 against high Vtp} 1060 -490 0 0 0.2 0.2 {}
T {SINK AND N6 CUT} 0 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -230 0 0 {name=Msink1
W=0.42
L=1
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
C {devices/lab_pin.sym} 20 -260 0 1 {name=l49 lab=trip}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l50 lab=sink1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} -20 -230 0 0 {name=l52 lab=VL}
T {subthreshold at low VL: sets contrast VTL} 70 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 -230 0 0 {name=Msink2
W=0.42
L=1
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
C {devices/lab_pin.sym} 350 -260 0 1 {name=l53 lab=trip}
C {devices/lab_pin.sym} 350 -200 0 1 {name=l54 lab=sink1}
C {devices/lab_pin.sym} 350 -230 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 310 -230 0 0 {name=l56 lab=VL}
T {subthreshold at low VL: sets contrast VTL} 400 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Mdegen1
W=0.42
L=16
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l57 lab=sink1}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l58 lab=sink2}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l60 lab=VDD}
T {gate on VDD, L=16 in series: caps crossover near VDD/2} 70 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 -100 0 0 {name=Mdegen2
W=0.42
L=16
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
C {devices/lab_pin.sym} 350 -130 0 1 {name=l61 lab=sink2}
C {devices/lab_pin.sym} 350 -70 0 1 {name=l62 lab=sink3}
C {devices/lab_pin.sym} 350 -100 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 310 -100 0 0 {name=l64 lab=VDD}
T {gate on VDD, L=16 in series: caps crossover near VDD/2} 400 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -100 0 0 {name=Mdegen3
W=0.42
L=16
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
C {devices/lab_pin.sym} 680 -130 0 1 {name=l65 lab=sink3}
C {devices/lab_pin.sym} 680 -70 0 1 {name=l66 lab=sink4}
C {devices/lab_pin.sym} 680 -100 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l68 lab=VDD}
T {gate on VDD, L=16 in series: caps crossover near VDD/2} 730 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 990 -100 0 0 {name=Mdegen4
W=0.42
L=16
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
C {devices/lab_pin.sym} 1010 -130 0 1 {name=l69 lab=sink4}
C {devices/lab_pin.sym} 1010 -70 0 1 {name=l70 lab=sink5}
C {devices/lab_pin.sym} 1010 -100 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 970 -100 0 0 {name=l72 lab=VDD}
T {gate on VDD, L=16 in series: caps crossover near VDD/2} 1060 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 30 0 0 {name=Mcut
W=0.42
L=1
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
C {devices/lab_pin.sym} 20 0 0 1 {name=l73 lab=sink5}
C {devices/lab_pin.sym} 20 60 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} -20 30 0 0 {name=l76 lab=n6}
T {N6 sink cut: off once fired} 70 20 0 0 0.2 0.2 {}
T {KEEPER AND RESET} 1400 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -780 0 0 {name=Mkeep
W=0.42
L=1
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
C {devices/lab_pin.sym} 1420 -810 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1420 -750 0 1 {name=l78 lab=trip}
C {devices/lab_pin.sym} 1420 -780 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1380 -780 0 0 {name=l80 lab=n6}
T {keeper: fired cell ignores VDDV} 1470 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -650 0 0 {name=Mreset
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 1420 -680 0 1 {name=l81 lab=trip}
C {devices/lab_pin.sym} 1420 -620 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1420 -650 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1380 -650 0 0 {name=l84 lab=PRE}
T {clears trip in RESET, beats keeper} 1470 -660 0 0 0.2 0.2 {}
T {OUTPUT STAGES} 1400 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -420 0 0 {name=Mn6up
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=l86 lab=n6}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l88 lab=trip}
T {weak: low switching point, fast regeneration} 1470 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -290 0 0 {name=Mn6down
W=0.64
L=0.15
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
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l89 lab=n6}
C {devices/lab_pin.sym} 1420 -260 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1420 -290 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1380 -290 0 0 {name=l92 lab=trip}
T {strong: n6 falls once trip passes Vtn} 1470 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -160 0 0 {name=Moutup
W=0.42
L=1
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
C {devices/lab_pin.sym} 1420 -190 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l94 lab=OUT}
C {devices/lab_pin.sym} 1420 -160 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1380 -160 0 0 {name=l96 lab=n6}
T {L=1: 10 ns OUT edge limits VDDV slew into neighbours} 1470 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -30 0 0 {name=Moutdown
W=1
L=0.15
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
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l97 lab=OUT}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l100 lab=n6}
T {holds an unfired OUT low against the Cv kick} 1470 -40 0 0 0.2 0.2 {}
T {CONTRAST NODE} 1400 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=Mvddv
W=0.42
L=1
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
C {devices/lab_pin.sym} 1420 170 0 1 {name=l101 lab=VDDV}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l104 lab=PRE}
T {L=1: low leakage while VDDV floats} 1470 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 340 0 0 {name=Cv model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l105 lab=VDDV}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l106 lab=OUT}
T {Cv 117 fF: three ridges lift VDDV to 0.66 VDD} 1490 330 0 0 0.2 0.2 {}
