v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CKP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=CKN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=CK0 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=CK180 dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {CKP} -55 -26 0 0 0.2 0.2 {}
T {CKN} -55 14 0 0 0.2 0.2 {}
T {CK0} 55 -26 0 1 0.2 0.2 {}
T {CK180} 55 14 0 1 0.2 0.2 {}
T {VDD} 0 -46 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 34 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -70 0 0 0.2 0.2 {}
