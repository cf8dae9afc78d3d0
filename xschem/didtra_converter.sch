v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=N4}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=VL}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=RESET}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=PRE}
C {devices/ipin.sym} -400 -420 0 0 {name=p7 lab=PRE_B}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=ZERO}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=ZERO_B}
C {devices/ipin.sym} -400 -330 0 0 {name=p10 lab=DRAIN}
C {devices/ipin.sym} -400 -300 0 0 {name=p11 lab=FREEZE}
C {devices/ipin.sym} -400 -270 0 0 {name=p12 lab=FINE}
C {devices/ipin.sym} -400 -240 0 0 {name=p13 lab=FINE_B}
T {Q5 AND COUPLING} -40 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=Q5
W=8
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
C {devices/lab_pin.sym} 60 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 30 0 1 {name=l2 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=G5}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W/L 16, deep weak inversion at tens of nA} 180 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 110 0 0 {name=CG5 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 80 0 1 {name=l5 sig_type=std_logic lab=G5}
C {devices/lab_pin.sym} 40 140 0 1 {name=l6 sig_type=std_logic lab=VDD}
T {44 fF, k about 0.45 with Q5 gate and the wiring, sets ln R against the Cp0 move on the extracted cell} 180 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 220 0 0 {name=CC model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 190 0 1 {name=l7 sig_type=std_logic lab=G5}
C {devices/lab_pin.sym} 40 250 0 1 {name=l8 sig_type=std_logic lab=X}
T {Cc 60 fF} 180 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 330 0 0 {name=MHOLD
W=0.42
L=0.25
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
C {devices/lab_pin.sym} 60 300 0 1 {name=l9 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 60 360 0 1 {name=l10 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=FREEZE}
C {devices/lab_pin.sym} 60 330 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {L 0.25, X leakage against HOLD kick} 180 320 0 0 0.2 0.2 {}
T {SWITCHES} 640 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MRESET
W=0.42
L=4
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
C {devices/lab_pin.sym} 740 -30 0 1 {name=l13 sig_type=std_logic lab=G5}
C {devices/lab_pin.sym} 740 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 0 0 0 {name=l15 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 740 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {long L, small W, leakage on G5 at 70 C} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 110 0 0 {name=MZERON
W=0.42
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
C {devices/lab_pin.sym} 740 80 0 1 {name=l17 sig_type=std_logic lab=G5}
C {devices/lab_pin.sym} 740 140 0 1 {name=l18 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 700 110 0 0 {name=l19 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} 740 110 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {off with negative Vgs in CONVERT} 860 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=MZEROP
W=0.42
L=0.3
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
C {devices/lab_pin.sym} 740 190 0 1 {name=l21 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 740 250 0 1 {name=l22 sig_type=std_logic lab=G5}
C {devices/lab_pin.sym} 700 220 0 0 {name=l23 sig_type=std_logic lab=ZERO_B}
C {devices/lab_pin.sym} 740 220 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {off with negative Vsg in CONVERT} 860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 330 0 0 {name=MDRAIN
W=0.42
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
C {devices/lab_pin.sym} 740 300 0 1 {name=l25 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 740 360 0 1 {name=l26 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 700 330 0 0 {name=l27 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 740 330 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {tens of nA only, minimum size} 860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=MMIRRORRESET
W=0.42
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
C {devices/lab_pin.sym} 740 410 0 1 {name=l29 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 740 470 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 440 0 0 {name=l31 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 740 440 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {mirror start state, nA only} 860 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 550 0 0 {name=MVLHOLD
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
C {devices/lab_pin.sym} 740 520 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 580 0 1 {name=l34 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 700 550 0 0 {name=l35 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 740 550 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {L 0.5, leakage against fine current. VL floats about 15 mV above VDD early in TRANSFER (ratio bench, tt), since this gate step and the rise of MD couple in through gate-drain overlap before the output units conduct. The delay is common to both ranges, and 15 mV forward-biases no junction.} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=MBANKRANGEP
W=0.42
L=0.3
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
C {devices/lab_pin.sym} 740 630 0 1 {name=l37 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 740 690 0 1 {name=l38 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 700 660 0 0 {name=l39 sig_type=std_logic lab=FINE_B}
C {devices/lab_pin.sym} 740 660 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {fine range bank switch, pfet half of a transmission gate, L 0.3 against leakage} 860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 770 0 0 {name=MBANKRANGEN
W=0.42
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
C {devices/lab_pin.sym} 740 740 0 1 {name=l41 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 740 800 0 1 {name=l42 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 700 770 0 0 {name=l43 sig_type=std_logic lab=FINE}
C {devices/lab_pin.sym} 740 770 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {nfet half, passes VL below the pfet threshold} 860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=MBANKHOLD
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
C {devices/lab_pin.sym} 740 850 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 910 0 1 {name=l201 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 700 880 0 0 {name=l202 sig_type=std_logic lab=FINE}
C {devices/lab_pin.sym} 740 880 0 1 {name=l203 sig_type=std_logic lab=VDD}
T {holds the idle bank at VDD in the fast range, so the off gate's leakage into VL does not depend on past conversions} 860 870 0 0 0.2 0.2 {}
T {MIRROR DIODE} 1320 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MDIODE1
W=1.5
L=2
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
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l45 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l47 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {mirror unit, 15 to 9, L 2 sets the gate charge against the mirror mismatch} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 110 0 0 {name=MDIODE2
W=1.5
L=2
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
C {devices/lab_pin.sym} 1420 80 0 1 {name=l49 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 110 0 0 {name=l51 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {mirror unit, 15 to 9, L 2 sets the gate charge against the mirror mismatch} 1540 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 0 {name=MDIODE3
W=1.5
L=2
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
C {devices/lab_pin.sym} 1420 190 0 1 {name=l53 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l55 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {mirror unit, 15 to 9, L 2 sets the gate charge against the mirror mismatch} 1540 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 330 0 0 {name=MDIODE4
W=1.5
L=2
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
C {devices/lab_pin.sym} 1420 300 0 1 {name=l57 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l59 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {mirror unit, 15 to 9, L 2 sets the gate charge against the mirror mismatch} 1540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 440 0 0 {name=MDIODE5
W=1.5
L=2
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
C {devices/lab_pin.sym} 1420 410 0 1 {name=l61 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 440 0 0 {name=l63 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 440 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {mirror unit, 15 to 9, L 2 sets the gate charge against the mirror mismatch} 1540 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 550 0 0 {name=MDIODE6
W=1.5
L=2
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
C {devices/lab_pin.sym} 1420 520 0 1 {name=l65 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l67 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {mirror unit, 15 to 9, L 2 sets the gate charge against the mirror mismatch} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 660 0 0 {name=MDIODE7
W=1.5
L=2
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
C {devices/lab_pin.sym} 1420 630 0 1 {name=l69 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 660 0 0 {name=l71 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 660 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {mirror unit, 15 to 9, L 2 sets the gate charge against the mirror mismatch} 1540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 770 0 0 {name=MDIODE8
W=1.5
L=2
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
C {devices/lab_pin.sym} 1420 740 0 1 {name=l73 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 770 0 0 {name=l75 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {mirror unit, 15 to 9, L 2 sets the gate charge against the mirror mismatch} 1540 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 880 0 0 {name=MDIODE9
W=1.5
L=2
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
C {devices/lab_pin.sym} 1420 850 0 1 {name=l77 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 910 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 880 0 0 {name=l79 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 880 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {mirror unit, 15 to 9, L 2 sets the gate charge against the mirror mismatch} 1540 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 990 0 0 {name=MDIODE10
W=1.5
L=2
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
C {devices/lab_pin.sym} 1420 960 0 1 {name=l81 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 1020 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 990 0 0 {name=l83 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {mirror unit, 15 to 9, L 2 sets the gate charge against the mirror mismatch} 1540 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=MDIODE11
W=1.5
L=2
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
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l85 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l87 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {mirror unit, 15 to 9, L 2 sets the gate charge against the mirror mismatch} 1540 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1210 0 0 {name=MDIODE12
W=1.5
L=2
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
C {devices/lab_pin.sym} 1420 1180 0 1 {name=l89 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 1240 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 1210 0 0 {name=l91 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 1210 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {mirror unit, 15 to 9, L 2 sets the gate charge against the mirror mismatch} 1540 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1320 0 0 {name=MDIODE13
W=1.5
L=2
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
C {devices/lab_pin.sym} 1420 1290 0 1 {name=l93 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 1350 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 1320 0 0 {name=l95 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 1320 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {mirror unit, 15 to 9, L 2 sets the gate charge against the mirror mismatch} 1540 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1430 0 0 {name=MDIODE14
W=1.5
L=2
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
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l97 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 1460 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 1430 0 0 {name=l99 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {mirror unit, 15 to 9, L 2 sets the gate charge against the mirror mismatch} 1540 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1540 0 0 {name=MDIODE15
W=1.5
L=2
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
C {devices/lab_pin.sym} 1420 1510 0 1 {name=l101 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 1540 0 0 {name=l103 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1420 1540 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {mirror unit, 15 to 9, L 2 sets the gate charge against the mirror mismatch} 1540 1530 0 0 0.2 0.2 {}
T {MIRROR OUTPUT} 2000 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MOUT1
W=1.5
L=2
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
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l105 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l107 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {mirror unit, gain 0.6 in both ranges, L 2 as the diode} 2220 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 110 0 0 {name=MOUT2
W=1.5
L=2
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
C {devices/lab_pin.sym} 2100 80 0 1 {name=l109 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 2100 140 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 110 0 0 {name=l111 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 2100 110 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {mirror unit, gain 0.6 in both ranges, L 2 as the diode} 2220 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 220 0 0 {name=MOUT3
W=1.5
L=2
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
C {devices/lab_pin.sym} 2100 190 0 1 {name=l113 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 2100 250 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 220 0 0 {name=l115 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 2100 220 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {mirror unit, gain 0.6 in both ranges, L 2 as the diode} 2220 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 330 0 0 {name=MOUT4
W=1.5
L=2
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
C {devices/lab_pin.sym} 2100 300 0 1 {name=l117 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 2100 360 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 330 0 0 {name=l119 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {mirror unit, gain 0.6 in both ranges, L 2 as the diode} 2220 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 440 0 0 {name=MOUT5
W=1.5
L=2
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
C {devices/lab_pin.sym} 2100 410 0 1 {name=l121 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 2100 470 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 440 0 0 {name=l123 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 2100 440 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {mirror unit, gain 0.6 in both ranges, L 2 as the diode} 2220 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 550 0 0 {name=MOUT6
W=1.5
L=2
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
C {devices/lab_pin.sym} 2100 520 0 1 {name=l125 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 2100 580 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 550 0 0 {name=l127 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 2100 550 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {mirror unit, gain 0.6 in both ranges, L 2 as the diode} 2220 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 660 0 0 {name=MOUT7
W=1.5
L=2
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
C {devices/lab_pin.sym} 2100 630 0 1 {name=l129 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 2100 690 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 660 0 0 {name=l131 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 2100 660 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {mirror unit, gain 0.6 in both ranges, L 2 as the diode} 2220 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 770 0 0 {name=MOUT8
W=1.5
L=2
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
C {devices/lab_pin.sym} 2100 740 0 1 {name=l133 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 2100 800 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 770 0 0 {name=l135 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 2100 770 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {mirror unit, gain 0.6 in both ranges, L 2 as the diode} 2220 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 880 0 0 {name=MOUT9
W=1.5
L=2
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
C {devices/lab_pin.sym} 2100 850 0 1 {name=l137 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 2100 910 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 880 0 0 {name=l139 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 2100 880 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {mirror unit, gain 0.6 in both ranges, L 2 as the diode} 2220 870 0 0 0.2 0.2 {}
T {LOAD BANK} 2680 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 0 0 0 {name=CLOAD1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 -30 0 1 {name=l141 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 2760 30 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {35 fF unit, sets fast Ts} 2900 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 110 0 0 {name=CLOAD2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 80 0 1 {name=l143 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 2760 140 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {35 fF unit, sets fast Ts} 2900 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=CLOAD3 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -30 0 1 {name=l210 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 3200 30 0 1 {name=l211 sig_type=std_logic lab=VSS}
T {35 fF unit, sets fast Ts} 3340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 220 0 0 {name=CFINE1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 190 0 1 {name=l145 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 250 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 330 0 0 {name=CFINE2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 300 0 1 {name=l147 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 360 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 440 0 0 {name=CFINE3 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 410 0 1 {name=l149 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 470 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 550 0 0 {name=CFINE4 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 520 0 1 {name=l151 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 580 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 660 0 0 {name=CFINE5 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 630 0 1 {name=l153 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 690 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 770 0 0 {name=CFINE6 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 740 0 1 {name=l155 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 800 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 880 0 0 {name=CFINE7 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 850 0 1 {name=l157 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 910 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 990 0 0 {name=CFINE8 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 960 0 1 {name=l159 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 1020 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 1100 0 0 {name=CFINE9 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1070 0 1 {name=l161 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 1130 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 1210 0 0 {name=CFINE10 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1180 0 1 {name=l163 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 1240 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 1320 0 0 {name=CFINE11 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1290 0 1 {name=l165 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 1350 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 1430 0 0 {name=CFINE12 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1400 0 1 {name=l167 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 1460 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 1540 0 0 {name=CFINE13 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1510 0 1 {name=l169 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 1570 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 1650 0 0 {name=CFINE14 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1620 0 1 {name=l171 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 1680 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 1760 0 0 {name=CFINE15 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1730 0 1 {name=l173 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 1790 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 1870 0 0 {name=CFINE16 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1840 0 1 {name=l175 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 1900 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 1980 0 0 {name=CFINE17 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1950 0 1 {name=l177 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 2010 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 2090 0 0 {name=CFINE18 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 2060 0 1 {name=l179 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 2120 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 2200 0 0 {name=CFINE19 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 2170 0 1 {name=l220 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 2230 0 1 {name=l221 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 2310 0 0 {name=CFINE20 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 2280 0 1 {name=l223 sig_type=std_logic lab=BANK}
C {devices/lab_pin.sym} 2760 2340 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {35 fF unit, 20 set fine over fast} 2900 2300 0 0 0.2 0.2 {}
