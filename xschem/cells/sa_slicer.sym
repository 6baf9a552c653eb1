v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=INP dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=INN dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=THP dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=THN dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CK dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=QP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=QN dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=P0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=P1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=P2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=P3 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=P4 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=P5 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=P6 dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {INP} -75 -126 0 0 0.2 0.2 {}
T {INN} -75 -106 0 0 0.2 0.2 {}
T {THP} -75 -86 0 0 0.2 0.2 {}
T {THN} -75 -66 0 0 0.2 0.2 {}
T {CK} -75 -46 0 0 0.2 0.2 {}
T {QP} 75 -26 0 1 0.2 0.2 {}
T {QN} 75 14 0 1 0.2 0.2 {}
T {P0} -75 -6 0 0 0.2 0.2 {}
T {P1} -75 14 0 0 0.2 0.2 {}
T {P2} -75 34 0 0 0.2 0.2 {}
T {P3} -75 54 0 0 0.2 0.2 {}
T {P4} -75 74 0 0 0.2 0.2 {}
T {P5} -75 94 0 0 0.2 0.2 {}
T {P6} -75 114 0 0 0.2 0.2 {}
T {VDD} 0 -136 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 124 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -160 0 0 0.2 0.2 {}
