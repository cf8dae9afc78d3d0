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
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=SETTLE}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=Q1
L=2
W=4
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
C {devices/lab_pin.sym} 20 -630 0 1 {name=l8 lab=drain1}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l9 lab=N1}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -20 -600 2 0 {name=l11 lab=N4}
T {Q1: 8 um2, precharge through Q1 cancels its threshold} 60 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -600 0 0 {name=Q2
L=2
W=4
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
C {devices/lab_pin.sym} 520 -630 0 1 {name=l12 lab=drain2}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l13 lab=N2}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 480 -600 2 0 {name=l15 lab=N3}
T {Q2: copy of Q1} 560 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MS1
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l16 lab=N3}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l17 lab=drain1}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} -20 -300 2 0 {name=l19 lab=SETTLE}
T {MS1: drain side, open in RESET and SETTLE; a source switch would set the precharge level. L 0.3, since at 0.15 it leaked 30 nA from N4 into N2 when off} 60 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MS2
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
C {devices/lab_pin.sym} 520 -330 0 1 {name=l20 lab=N4}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l21 lab=drain2}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 480 -300 2 0 {name=l23 lab=SETTLE}
T {MS2: copy of MS1} 560 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l24 lab=N3}
C {devices/lab_pin.sym} 0 30 0 1 {name=l25 lab=VSS}
T {CP3: Cp1 part, 249 fF, equal to CP4} 40 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CP4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l26 lab=N4}
C {devices/lab_pin.sym} 500 30 0 1 {name=l27 lab=VSS}
T {CP4: Cp1 part, keeps dQ/Cp1 near 0.3 V} 540 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MD1
L=0.25
W=0.42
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l28 lab=N3}
C {devices/lab_pin.sym} 20 330 0 1 {name=l29 lab=dummy_input}
C {devices/lab_pin.sym} 20 300 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} -20 300 2 0 {name=l31 lab=VSS}
T {MD1: copy of the HOLD switch on N4, always on} 60 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=CD1 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 1 {name=l32 lab=dummy_gate}
C {devices/lab_pin.sym} 500 330 0 1 {name=l33 lab=dummy_input}
T {CD1: copy of Cc with the same plate order, 60 fF} 540 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=CD2 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l34 lab=dummy_gate}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l35 lab=VDD}
T {CD2: copy of the MIM on G5, 44 fF} 1040 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MD2
L=0.5
W=8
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
C {devices/lab_pin.sym} 1520 270 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1480 300 2 0 {name=l39 lab=dummy_gate}
T {MD2: copy of the gate of Q5} 1560 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MD3
L=4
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
C {devices/lab_pin.sym} 2020 270 0 1 {name=l40 lab=dummy_gate}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1980 300 2 0 {name=l43 lab=VSS}
T {MD3: copy of the G5 reset, off} 2060 240 0 0 0.25 0.25 {}
