v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -50 70 -50 70 90 -70 90 -70 -50 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=vdd dir=inout}
L 4 -90 -30 -70 -30 {}
T {vdd} -65 -36 0 0 0.15 0.15 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=vss dir=inout}
L 4 -90 -10 -70 -10 {}
T {vss} -65 -16 0 0 0.15 0.15 {}
B 5 -92.5 27.5 -87.5 32.5 {name=up dir=in}
L 4 -90 30 -70 30 {}
T {up} -65 24 0 0 0.15 0.15 {}
B 5 -92.5 47.5 -87.5 52.5 {name=dn dir=in}
L 4 -90 50 -70 50 {}
T {dn} -65 44 0 0 0.15 0.15 {}
B 5 -92.5 67.5 -87.5 72.5 {name=pump_on dir=in}
L 4 -90 70 -70 70 {}
T {pump_on} -65 64 0 0 0.15 0.15 {}
B 5 87.5 7.5 92.5 12.5 {name=gupb dir=out}
L 4 70 10 90 10 {}
T {gupb} 65 4 0 1 0.15 0.15 {}
B 5 87.5 27.5 92.5 32.5 {name=gup dir=out}
L 4 70 30 90 30 {}
T {gup} 65 24 0 1 0.15 0.15 {}
B 5 87.5 47.5 92.5 52.5 {name=gdn dir=out}
L 4 70 50 90 50 {}
T {gdn} 65 44 0 1 0.15 0.15 {}
B 5 87.5 67.5 92.5 72.5 {name=gdnb dir=out}
L 4 70 70 90 70 {}
T {gdnb} 65 64 0 1 0.15 0.15 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
T {switch drivers} 0 -46 0 0 0.2 0.2 {hcenter=true}
