v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -50 70 -50 70 210 -70 210 -70 -50 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=vdd dir=inout}
L 4 -90 -30 -70 -30 {}
T {vdd} -65 -36 0 0 0.15 0.15 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=vss dir=inout}
L 4 -90 -10 -70 -10 {}
T {vss} -65 -16 0 0 0.15 0.15 {}
B 5 -92.5 27.5 -87.5 32.5 {name=pump_on dir=in}
L 4 -90 30 -70 30 {}
T {pump_on} -65 24 0 0 0.15 0.15 {}
B 5 -92.5 67.5 -87.5 72.5 {name=trim4 dir=in}
L 4 -90 70 -70 70 {}
T {trim4} -65 64 0 0 0.15 0.15 {}
B 5 -92.5 87.5 -87.5 92.5 {name=trim3 dir=in}
L 4 -90 90 -70 90 {}
T {trim3} -65 84 0 0 0.15 0.15 {}
B 5 -92.5 107.5 -87.5 112.5 {name=trim2 dir=in}
L 4 -90 110 -70 110 {}
T {trim2} -65 104 0 0 0.15 0.15 {}
B 5 -92.5 127.5 -87.5 132.5 {name=trim1 dir=in}
L 4 -90 130 -70 130 {}
T {trim1} -65 124 0 0 0.15 0.15 {}
B 5 -92.5 147.5 -87.5 152.5 {name=trim0 dir=in}
L 4 -90 150 -70 150 {}
T {trim0} -65 144 0 0 0.15 0.15 {}
B 5 -92.5 167.5 -87.5 172.5 {name=pin dir=in}
L 4 -90 170 -70 170 {}
T {pin} -65 164 0 0 0.15 0.15 {}
B 5 -92.5 187.5 -87.5 192.5 {name=vbpc dir=in}
L 4 -90 190 -70 190 {}
T {vbpc} -65 184 0 0 0.15 0.15 {}
B 5 -92.5 207.5 -87.5 212.5 {name=vbnc dir=in}
L 4 -90 210 -70 210 {}
T {vbnc} -65 204 0 0 0.15 0.15 {}
B 5 87.5 27.5 92.5 32.5 {name=vctrl dir=inout}
L 4 70 30 90 30 {}
T {vctrl} 65 24 0 1 0.15 0.15 {}
B 5 87.5 47.5 92.5 52.5 {name=dump dir=inout}
L 4 70 50 90 50 {}
T {dump} 65 44 0 1 0.15 0.15 {}
B 5 87.5 87.5 92.5 92.5 {name=tnd dir=inout}
L 4 70 90 90 90 {}
T {tnd} 65 84 0 1 0.15 0.15 {}
B 5 87.5 107.5 92.5 112.5 {name=tpp dir=inout}
L 4 70 110 90 110 {}
T {tpp} 65 104 0 1 0.15 0.15 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
T {offset trim} 0 -46 0 0 0.2 0.2 {hcenter=true}
