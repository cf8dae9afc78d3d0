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
L 4 -100 180 100 180 {}
L 4 -100 -20 -100 180 {}
L 4 100 -20 100 180 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PLATE dir=inout}
L 4 -120 40 -100 40 {}
T {PLATE} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PRE dir=in}
L 4 -120 60 -100 60 {}
T {PRE} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=SE dir=in}
L 4 -120 80 -100 80 {}
T {SE} -95 76 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=TRACK dir=in}
L 4 -120 100 -100 100 {}
T {TRACK} -95 96 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=FINE dir=in}
L 4 -120 120 -100 120 {}
T {FINE} -95 116 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=EN dir=in}
L 4 -120 140 -100 140 {}
T {EN} -95 136 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=VDDV dir=inout}
L 4 -120 160 -100 160 {}
T {VDDV} -95 156 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
L 4 100 0 120 0 {}
T {OUT} 95 -4 0 1 0.2 0.2 {}
T {@symname} -40 185 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
