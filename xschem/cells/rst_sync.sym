v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -60 100 -60 100 60 -100 60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 0 120 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=RST dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=CK dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=RSTS dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {RST} -92 -26 0 0 0.2 0.2 {}
T {CK} -92 14 0 0 0.2 0.2 {}
T {RSTS} 92 -6 0 1 0.2 0.2 {}
T {VDD} -10 -54 0 0 0.2 0.2 {}
T {VSS} -10 42 0 0 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} 105 -80 0 0 0.2 0.2 {}
