v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 100 -70 80 -70 {}
L 4 100 -50 80 -50 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 40 -80 40 {}
L 4 -100 70 -80 70 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=INP dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=INN dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=OUTP dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=OUTN dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INJP dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=INJN dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=CAL dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=VBN dir=inout}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {INP} -75 -76 0 0 0.2 0.2 {}
T {INN} -75 -56 0 0 0.2 0.2 {}
T {OUTP} 75 -76 0 1 0.2 0.2 {}
T {OUTN} 75 -56 0 1 0.2 0.2 {}
T {INJP} -75 -16 0 0 0.2 0.2 {}
T {INJN} -75 4 0 0 0.2 0.2 {}
T {CAL} -75 34 0 0 0.2 0.2 {}
T {VBN} -75 64 0 0 0.2 0.2 {}
T {VDD} 0 -86 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 74 0 0 0.2 0.2 {hcenter=true}
T {@symname} 35 10 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -110 0 0 0.2 0.2 {}
