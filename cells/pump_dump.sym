v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -50 70 -50 70 70 -70 70 -70 -50 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=vdd dir=inout}
L 4 -90 -30 -70 -30 {}
T {vdd} -65 -36 0 0 0.15 0.15 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=vss dir=inout}
L 4 -90 -10 -70 -10 {}
T {vss} -65 -16 0 0 0.15 0.15 {}
B 5 -92.5 17.5 -87.5 22.5 {name=ibias dir=in}
L 4 -90 20 -70 20 {}
T {ibias} -65 14 0 0 0.15 0.15 {}
B 5 -92.5 37.5 -87.5 42.5 {name=pref dir=in}
L 4 -90 40 -70 40 {}
T {pref} -65 34 0 0 0.15 0.15 {}
B 5 -92.5 57.5 -87.5 62.5 {name=vctrl dir=in}
L 4 -90 60 -70 60 {}
T {vctrl} -65 54 0 0 0.15 0.15 {}
B 5 87.5 17.5 92.5 22.5 {name=dump dir=inout}
L 4 70 20 90 20 {}
T {dump} 65 14 0 1 0.15 0.15 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
T {dump buffer} 0 -46 0 0 0.2 0.2 {hcenter=true}
