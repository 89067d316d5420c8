* ring_drains_inner: a stage with a second level, included by ring_drains
.subckt stage2 vdd vss vp vn in out
XM1 net1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2
xinner vdd vss vp out inner
XM3 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
.ends

.subckt inner vdd vss gate out
XM9 mid gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2
XM8 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
