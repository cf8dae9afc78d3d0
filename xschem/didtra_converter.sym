v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 240 100 240 {}
L 4 -100 -20 -100 240 {}
L 4 100 -20 100 240 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=N4 dir=in}
L 4 -120 40 -100 40 {}
T {N4} -95 36 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VL dir=out}
L 4 100 0 120 0 {}
T {VL} 95 -4 0 1 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=RESET dir=in}
L 4 -120 60 -100 60 {}
T {RESET} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=PRE dir=in}
L 4 -120 80 -100 80 {}
T {PRE} -95 76 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=PRE_B dir=in}
L 4 -120 100 -100 100 {}
T {PRE_B} -95 96 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=ZERO dir=in}
L 4 -120 120 -100 120 {}
T {ZERO} -95 116 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=ZERO_B dir=in}
L 4 -120 140 -100 140 {}
T {ZERO_B} -95 136 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=DRAIN dir=in}
L 4 -120 160 -100 160 {}
T {DRAIN} -95 156 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=FREEZE dir=in}
L 4 -120 180 -100 180 {}
T {FREEZE} -95 176 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=FINE dir=in}
L 4 -120 200 -100 200 {}
T {FINE} -95 196 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=FINE_B dir=in}
L 4 -120 220 -100 220 {}
T {FINE_B} -95 216 0 0 0.2 0.2 {}
T {@symname} -40 245 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
