v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
L 4 -80 -60 -60 -60 {}
T {vdd} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
L 4 -80 -40 -60 -40 {}
T {vss} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=in}
L 4 -80 -20 -60 -20 {}
T {a} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=b dir=in}
L 4 -80 0 -60 0 {}
T {b} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=c dir=in}
L 4 -80 20 -60 20 {}
T {c} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=en dir=in}
L 4 -80 40 -60 40 {}
T {en} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=enl dir=in}
L 4 -80 60 -60 60 {}
T {enl} -55 54 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=y dir=out}
L 4 60 -60 80 -60 {}
T {y} 55 -66 0 1 0.15 0.15 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
T {gated nand} 0 -76 0 0 0.2 0.2 {hcenter=true}
