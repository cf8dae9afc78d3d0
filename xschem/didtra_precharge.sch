v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=N1}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=N2}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=N3}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=N4}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=RESET}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=PRE_B}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=CHARGE_B}
C {devices/ipin.sym} -400 -240 0 0 {name=p10 lab=SENSE}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP4
L=0.3
W=1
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
C {devices/lab_pin.sym} 20 -630 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l12 lab=N4}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -20 -600 2 0 {name=l14 lab=PRE_B}
T {MP4: N4 pull-up, equal to MP3 so the release kick is common. L 0.3, since the 0.15 pfet leaks 30 nA at ff and 70 C} 60 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MP3
L=0.3
W=1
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
C {devices/lab_pin.sym} 520 -630 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l16 lab=N3}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 480 -600 2 0 {name=l18 lab=CHARGE_B}
T {MP3: N3 pull-up, on in PRECHARGE and SETTLE only, L 0.3 as MP4} 560 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN1
L=0.5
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l19 lab=N1}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} -20 -300 2 0 {name=l22 lab=RESET}
T {MN1: N1 reset, long L against leakage in TRANSFER} 60 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MN2
L=0.5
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
C {devices/lab_pin.sym} 520 -330 0 1 {name=l23 lab=N2}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 480 -300 2 0 {name=l26 lab=RESET}
T {MN2: N2 reset, copy of MN1} 560 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l27 lab=N1}
C {devices/lab_pin.sym} 0 30 0 1 {name=l28 lab=SENSE}
T {CS1: Cs 53 fF, a step of 0.4 to 0.55 V on N1 drives the pair into strong inversion} 40 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CS2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l29 lab=N2}
C {devices/lab_pin.sym} 500 30 0 1 {name=l30 lab=SENSE}
T {CS2: Cs, copy of CS1} 540 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CX1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l31 lab=N1}
C {devices/lab_pin.sym} 0 330 0 1 {name=l32 lab=VSS}
T {CX1: Cx 77 fF. Against 133 fF it gave a better Cp0 move for the same ratio at the fast corner (see the note on corner margins)} 40 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=CX2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 1 {name=l33 lab=N2}
C {devices/lab_pin.sym} 500 330 0 1 {name=l34 lab=VSS}
T {CX2: Cx, copy of CX1} 540 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=CR model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l35 lab=N2}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l36 lab=VSS}
T {CR: Cr 35 fF, sets the pair's balance point. A larger Cr lowered the Cp0 move for the same ratio} 1040 240 0 0 0.25 0.25 {}
