v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -110 60 -110 60 110 -60 110 -60 -110 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vdd dir=inout}
L 4 -80 -90 -60 -90 {}
T {vdd} -55 -96 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vss dir=inout}
L 4 -80 -70 -60 -70 {}
T {vss} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vctrl dir=in}
L 4 -80 -50 -60 -50 {}
T {vctrl} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=v_low dir=in}
L 4 -80 -30 -60 -30 {}
T {v_low} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ref_in dir=in}
L 4 -80 -10 -60 -10 {}
T {ref_in} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=count8 dir=in}
L 4 -80 10 -60 10 {}
T {count8} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=inj_en dir=in}
L 4 -80 30 -60 30 {}
T {inj_en} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=band2 dir=in}
L 4 -80 50 -60 50 {}
T {band2} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=band1 dir=in}
L 4 -80 70 -60 70 {}
T {band1} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=band0 dir=in}
L 4 -80 90 -60 90 {}
T {band0} -55 84 0 0 0.15 0.15 {}
B 5 77.5 -92.5 82.5 -87.5 {name=fb dir=out}
L 4 60 -90 80 -90 {}
T {fb} 55 -96 0 1 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=ref_g dir=out}
L 4 60 -70 80 -70 {}
T {ref_g} 55 -76 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=fb_g dir=out}
L 4 60 -50 80 -50 {}
T {fb_g} 55 -56 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=late dir=out}
L 4 60 -30 80 -30 {}
T {late} 55 -36 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=early dir=out}
L 4 60 -10 80 -10 {}
T {early} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=late_first dir=out}
L 4 60 10 80 10 {}
T {late_first} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=inj dir=out}
L 4 60 30 80 30 {}
T {inj} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=own dir=out}
L 4 60 50 80 50 {}
T {own} 55 44 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=samp dir=out}
L 4 60 70 80 70 {}
T {samp} 55 64 0 1 0.15 0.15 {}
T {@name} -60 -130 0 0 0.2 0.2 {}
T {ring} 0 -106 0 0 0.2 0.2 {hcenter=true}
