v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -50 70 -50 70 130 -70 130 -70 -50 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=vdd dir=inout}
L 4 -90 -30 -70 -30 {}
T {vdd} -65 -36 0 0 0.15 0.15 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=vss dir=inout}
L 4 -90 -10 -70 -10 {}
T {vss} -65 -16 0 0 0.15 0.15 {}
B 5 -92.5 27.5 -87.5 32.5 {name=ibias dir=in}
L 4 -90 30 -70 30 {}
T {ibias} -65 24 0 0 0.15 0.15 {}
B 5 -92.5 67.5 -87.5 72.5 {name=band2 dir=in}
L 4 -90 70 -70 70 {}
T {band2} -65 64 0 0 0.15 0.15 {}
B 5 -92.5 87.5 -87.5 92.5 {name=band1 dir=in}
L 4 -90 90 -70 90 {}
T {band1} -65 84 0 0 0.15 0.15 {}
B 5 -92.5 107.5 -87.5 112.5 {name=band0 dir=in}
L 4 -90 110 -70 110 {}
T {band0} -65 104 0 0 0.15 0.15 {}
B 5 87.5 27.5 92.5 32.5 {name=pref dir=out}
L 4 70 30 90 30 {}
T {pref} 65 24 0 1 0.15 0.15 {}
B 5 87.5 47.5 92.5 52.5 {name=nin dir=out}
L 4 70 50 90 50 {}
T {nin} 65 44 0 1 0.15 0.15 {}
B 5 87.5 67.5 92.5 72.5 {name=pin dir=out}
L 4 70 70 90 70 {}
T {pin} 65 64 0 1 0.15 0.15 {}
B 5 87.5 87.5 92.5 92.5 {name=vbnc dir=out}
L 4 70 90 90 90 {}
T {vbnc} 65 84 0 1 0.15 0.15 {}
B 5 87.5 107.5 92.5 112.5 {name=vbpc dir=out}
L 4 70 110 90 110 {}
T {vbpc} 65 104 0 1 0.15 0.15 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
T {pump references} 0 -46 0 0 0.2 0.2 {hcenter=true}
