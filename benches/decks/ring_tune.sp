ring tuning staircase
.include header.spice
.include cells.spice
.include stdcells.spice
.param band=7 plateau=30n
.include params.spice

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 10u
xbiasdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* control staircase, 0.5 V to 1.2 V in 0.1 V steps
vstep step 0 pwl(0 0.5 {1*plateau} 0.5 {1*plateau+100p} 0.6 {2*plateau} 0.6 {2*plateau+100p} 0.7
+ {3*plateau} 0.7 {3*plateau+100p} 0.8 {4*plateau} 0.8 {4*plateau+100p} 0.9 {5*plateau} 0.9
+ {5*plateau+100p} 1.0 {6*plateau} 1.0 {6*plateau+100p} 1.1 {7*plateau} 1.1 {7*plateau+100p} 1.2)
rstep step vctrl 100

* band code and static logic inputs through kit buffers
vbit2 bit2 0 {vdd*floor(band/4)}
vbit1 bit1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vbit0 bit0 0 {vdd*(band-2*floor(band/2))}
xbuf2 bit2 vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuf1 bit1 vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf0 bit0 vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xbufen vss vss vss vdd vdd inj_en sky130_fd_sc_hd__buf_2
xbufcount vss vss vss vdd vdd count8 sky130_fd_sc_hd__buf_2
xbufref vss vss vss vdd vdd ref_in sky130_fd_sc_hd__buf_2

* block under test
xring vdd vss vctrl ibias ref_in count8 inj_en band2 band1 band0 fb ref_g fb_g late early late_first ring

* loads: seldiv, bbpd and outbuf on fb, pfd on the edges, logic on the flags
cfb fb vss 15f
crefg ref_g vss 4f
cfbg fb_g vss 4f
clate late vss 4f
cearly early vss 2f
clatefirst late_first vss 2f

.csparam stop={8*plateau}
.option method=trap
.control
set num_threads=1
tran 10p $&stop 0 10p
set wr_singlescale
set wr_vecnames
wrdata ring_tune.data v(fb) v(vctrl) i(vsupply)
.endc
.end
