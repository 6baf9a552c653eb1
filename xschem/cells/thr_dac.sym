v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 0 -120 0 -100 {}
L 4 0 80 0 100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=T0 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=T1 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=T2 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=T3 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=T4 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=T5 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=T6 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=T7 dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=THP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=THN dir=out}
B 5 -102.5 77.5 -97.5 82.5 {name=VBN dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {T0} -75 -86 0 0 0.2 0.2 {}
T {T1} -75 -66 0 0 0.2 0.2 {}
T {T2} -75 -46 0 0 0.2 0.2 {}
T {T3} -75 -26 0 0 0.2 0.2 {}
T {T4} -75 -6 0 0 0.2 0.2 {}
T {T5} -75 14 0 0 0.2 0.2 {}
T {T6} -75 34 0 0 0.2 0.2 {}
T {T7} -75 54 0 0 0.2 0.2 {}
T {THP} 75 -26 0 1 0.2 0.2 {}
T {THN} 75 14 0 1 0.2 0.2 {}
T {VBN} -75 74 0 0 0.2 0.2 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -120 0 0 0.2 0.2 {}
