ring injection edges
.include header.spice
.include cells.spice
.include stdcells.spice
.param band=4 vctrl=0.8 fref=85e6 periods=10 delay=6n
.include params.spice

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 10u
xbiasdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* control voltage held on the integrating capacitor
vcontrol control 0 {vctrl}
rcontrol control vctrl 1k
xcint vctrl vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

* reference with 100 ps edges behind 50 ohm
vreference source 0 0
rreference source ref_in 50

* band code and injection enable through kit buffers
vbit2 bit2 0 {vdd*floor(band/4)}
vbit1 bit1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vbit0 bit0 0 {vdd*(band-2*floor(band/2))}
xbuf2 bit2 vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuf1 bit1 vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf0 bit0 vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xbufen vdd vss vss vdd vdd inj_en sky130_fd_sc_hd__buf_2

* ring and its select counter
xring vdd vss vctrl ibias ref_in count8 inj_en band2 band1 band0 fb ref_g fb_g late early late_first ring
xselect vdd vss fb inj_en count8 div8 seldiv

* loads: bbpd and outbuf on fb, div4 on div8, pfd on the edges, logic on the flags
cfb fb vss 10f
cdiv8 div8 vss 3f
crefg ref_g vss 4f
cfbg fb_g vss 4f
clate late vss 4f
cearly early vss 2f
clatefirst late_first vss 2f

* start from zero with the control voltage preset, because the latches and the
* counter have no unique operating point and its search takes minutes at slow
.ic v(vctrl)={vctrl}
.csparam stop={delay+periods/fref}
.option method=trap
.control
set num_threads=1
tran 2p $&stop 0 4p uic
set wr_singlescale
set wr_vecnames
wrdata ring_edges.data v(xring.xstage1.x2) v(xring.xstage1.vpi) v(xring.xstage1.vni) v(xring.n2) v(xring.win) v(fb) v(late) v(ref_g) v(fb_g) v(xring.n1) v(ref_in) v(count8) v(early) v(late_first) v(xring.n3) v(xring.lgn) v(xring.vp) v(xring.vn) v(vctrl) v(xring.winn) v(xring.rgn) v(xring.arm) v(xring.xarm.used) v(xring.ref) v(xring.winl) v(xring.winlogic) v(xring.armed) v(xring.xflags.won) v(xring.xflags.inside) v(xring.xflags.outside) v(xring.xstage1.y3) v(xring.xstage1.y4) v(xring.xflags.lostn) v(xring.xflags.outsiden) v(xring.xflags.x11.x) v(xring.opened)
.endc
.end
