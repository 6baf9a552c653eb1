v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 70 -70 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -70 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 90 -40 70 -40 {}
L 4 90 -20 70 -20 {}
L 4 -90 20 -70 20 {}
L 4 -90 50 -70 50 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=SENP dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=SENN dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=INJP dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=INJN dir=out}
B 5 -92.5 17.5 -87.5 22.5 {name=EN dir=in}
B 5 -92.5 47.5 -87.5 52.5 {name=VBN dir=inout}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {SENP} -65 -46 0 0 0.2 0.2 {}
T {SENN} -65 -26 0 0 0.2 0.2 {}
T {INJP} 65 -46 0 1 0.2 0.2 {}
T {INJN} 65 -26 0 1 0.2 0.2 {}
T {EN} -65 14 0 0 0.2 0.2 {}
T {VBN} -65 44 0 0 0.2 0.2 {}
T {VDD} 0 -66 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 54 0 0 0.2 0.2 {hcenter=true}
T {@symname} 30 20 0 0 0.25 0.25 {hcenter=true}
T {@name} 75 -90 0 0 0.2 0.2 {}
