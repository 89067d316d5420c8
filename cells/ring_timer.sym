v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdd dir=inout}
L 4 -80 -30 -60 -30 {}
T {vdd} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vss dir=inout}
L 4 -80 -10 -60 -10 {}
T {vss} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=own dir=in}
L 4 -80 10 -60 10 {}
T {own} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=win dir=in}
L 4 -80 30 -60 30 {}
T {win} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=winn dir=in}
L 4 -80 50 -60 50 {}
T {winn} -55 44 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=tim dir=out}
L 4 60 -30 80 -30 {}
T {tim} 55 -36 0 1 0.15 0.15 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
T {timeout} 0 -56 0 0 0.2 0.2 {hcenter=true}
