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
B 5 -92.5 27.5 -87.5 32.5 {name=ibias dir=in}
L 4 -90 30 -70 30 {}
T {ibias} -65 24 0 0 0.15 0.15 {}
B 5 -92.5 47.5 -87.5 52.5 {name=pref dir=in}
L 4 -90 50 -70 50 {}
T {pref} -65 44 0 0 0.15 0.15 {}
B 5 87.5 -12.5 92.5 -7.5 {name=pin dir=inout}
L 4 70 -10 90 -10 {}
T {pin} 65 -16 0 1 0.15 0.15 {}
B 5 87.5 7.5 92.5 12.5 {name=vbpc dir=inout}
L 4 70 10 90 10 {}
T {vbpc} 65 4 0 1 0.15 0.15 {}
B 5 87.5 27.5 92.5 32.5 {name=tpp dir=inout}
L 4 70 30 90 30 {}
T {tpp} 65 24 0 1 0.15 0.15 {}
B 5 87.5 47.5 92.5 52.5 {name=tnd dir=inout}
L 4 70 50 90 50 {}
T {tnd} 65 44 0 1 0.15 0.15 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
T {start-up kick} 0 -46 0 0 0.2 0.2 {hcenter=true}
