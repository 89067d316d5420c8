v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 340 -80 340 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=up dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=dn dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=pump_on dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=band2 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=band1 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=band0 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=trim4 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=trim3 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=trim2 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=trim1 dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=trim0 dir=in}
B 5 -102.5 257.5 -97.5 262.5 {name=ibias dir=in}
B 5 -102.5 277.5 -97.5 282.5 {name=clamp dir=in}
B 5 -102.5 297.5 -97.5 302.5 {name=v_low dir=in}
B 5 -102.5 317.5 -97.5 322.5 {name=vctrl dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {up} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {dn} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {pump_on} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {band2} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
T {band1} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
T {band0} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
T {trim4} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
T {trim3} -75 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
T {trim2} -75 194 0 0 0.2 0.2 {}
L 4 -100 220 -80 220 {}
T {trim1} -75 214 0 0 0.2 0.2 {}
L 4 -100 240 -80 240 {}
T {trim0} -75 234 0 0 0.2 0.2 {}
L 4 -100 260 -80 260 {}
T {ibias} -75 254 0 0 0.2 0.2 {}
L 4 -100 280 -80 280 {}
T {clamp} -75 274 0 0 0.2 0.2 {}
L 4 -100 300 -80 300 {}
T {v_low} -75 294 0 0 0.2 0.2 {}
L 4 -100 320 -80 320 {}
T {vctrl} -75 314 0 0 0.2 0.2 {}
T {pump} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 345 0 0 0.2 0.2 {hcenter=true}
