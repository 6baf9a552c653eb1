v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -160 100 -160 100 140 -100 140 -100 -160 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 100 -140 120 -140 {}
L 4 100 -120 120 -120 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 120 -100 120 {}
L 4 0 -180 0 -160 {}
L 4 0 140 0 160 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=INP dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=INN dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=DP dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=DN dir=in}
B 5 117.5 -142.5 122.5 -137.5 {name=OUTP dir=out}
B 5 117.5 -122.5 122.5 -117.5 {name=OUTN dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=T0 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=T1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=T2 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=T3 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=T4 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=T5 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=VBN dir=in}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {INP} -92 -146 0 0 0.2 0.2 {}
T {INN} -92 -126 0 0 0.2 0.2 {}
T {DP} -92 -86 0 0 0.2 0.2 {}
T {DN} -92 -66 0 0 0.2 0.2 {}
T {OUTP} 92 -146 0 1 0.2 0.2 {}
T {OUTN} 92 -126 0 1 0.2 0.2 {}
T {T0} -92 -26 0 0 0.2 0.2 {}
T {T1} -92 -6 0 0 0.2 0.2 {}
T {T2} -92 14 0 0 0.2 0.2 {}
T {T3} -92 34 0 0 0.2 0.2 {}
T {T4} -92 54 0 0 0.2 0.2 {}
T {T5} -92 74 0 0 0.2 0.2 {}
T {VBN} -92 114 0 0 0.2 0.2 {}
T {VDD} -10 -154 0 0 0.2 0.2 {}
T {VSS} -10 122 0 0 0.2 0.2 {}
T {@symname} -20 -40 0 0 0.25 0.25 {}
T {@name} 105 -180 0 0 0.2 0.2 {}
