v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 100 -60 80 -60 {}
L 4 100 -40 80 -40 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 60 -80 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INN dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=OUTP dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTN dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=B0 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=B1 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=B2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VBN dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {INP} -75 -66 0 0 0.2 0.2 {}
T {INN} -75 -46 0 0 0.2 0.2 {}
T {OUTP} 75 -66 0 1 0.2 0.2 {}
T {OUTN} 75 -46 0 1 0.2 0.2 {}
T {B0} -75 -16 0 0 0.2 0.2 {}
T {B1} -75 4 0 0 0.2 0.2 {}
T {B2} -75 24 0 0 0.2 0.2 {}
T {VBN} -75 54 0 0 0.2 0.2 {}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 35 10 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -100 0 0 0.2 0.2 {}
