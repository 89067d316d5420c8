* ring_drains: a ring cut down to its starve devices, for the drain conditions
.include "ring_drains_inner.spice"

.subckt ring vdd vss vctrl fb
xbias vdd vss vctrl vp vn vtoi
xstage1 vdd vss vp vn fb n1 stage
xstage2 vdd vss vp vn n1 fb stage2 wire=1
XMQ fb vctrl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
.ends

.subckt vtoi vdd vss vctrl vp vn
XM2 vp vctrl vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8
XM3 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2
XM4 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2
XM5 vn vn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1
.ends

.subckt stage vdd vss vp vn in out
XM1 net1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=26 m=26
XM2 out in net1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8
XM3 out in net2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
XM4 net2 vn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1
.ends
