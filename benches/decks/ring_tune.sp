ring tuning plateaus
.include header.spice
.include cells.spice
.include stdcells.spice
.param vctrl=0.5 tstop=100n tstep=20p
.include params.spice

* supplies and bias cell, enabled through a kit buffer
vsupply vdd 0 {vdd}
vground vss 0 0
xbufbias vdd vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias vdd vss bias_en ibias v_low bias
cvlow v_low vss 10f

* control level and band code plateaus written by the bench
.include schedule.spice
.include bias.spice
rcontrol control vctrl 100
xcint vctrl vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
xbuf2 bit2 vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuf1 bit1 vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf0 bit0 vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2

* injection off, as in the band search
xbufen vss vss vss vdd vdd inj_en sky130_fd_sc_hd__buf_2
xbufref vss vss vss vdd vdd ref_in sky130_fd_sc_hd__buf_2
xbufpump vdd vss vss vdd vdd pump_on sky130_fd_sc_hd__buf_2

* block under test and its next stages
xring vdd vss vctrl v_low ref_in count8 inj_en band2 band1 band0 fb ref_g fb_g late early late_first inj own samp ring
xselect vdd vss fb inj_en count8 div8 seldiv
xdiv4 vdd vss div8 div32 div4
xoutbuf vdd vss fb clk_out outbuf
cclk clk_out vss 200f
xpfd vdd vss ref_g fb_g vss pump_on up dn pfd
cup up vss 5f
cdn dn vss 5f
xbbpd vdd vss inj own samp bb bbpd
cearly early vss 2f
clatefirst late_first vss 2f

* Start from the bias operating point and a ring that is off balance, because the latches and
* the counter have no unique operating point and ngspice's search for one takes minutes.
.ic v(vdd)={vdd} v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0 v(xring.n4)={vdd} v(fb)={vdd}
.ic v(ibias)={ibias0} v(xbias.pg)={pg0} v(xbias.ng)={ng0} v(xbias.rs)={rs0} v(xbias.st)={st0}
.ic v(v_low)={vlow0} v(xring.vp)={vp0} v(xring.vn)={vn0} v(xring.xbias.source)={source0}
.ic v(xring.xbias.copy)={copy0} v(xring.xbias.copy_source)={copysource0}
.ic v(vctrl)={vctrl} v(bias_en)={vdd}
* The drains of the pfets on vp start at vdd, where they sit between edges. Left at 0 V they
* lift vp by about 30 mV in the first picoseconds, and the ring takes 50 ns to recover.
.include drains.spice

.csparam tstop={tstop}
.csparam tstep={tstep}
.option method=trap
* KLU gives the same edges within 0.001 ps and saves a quarter of the CPU time
.option klu
.control
set num_threads=1
* The step is held to half the bench's: with stage 1's unstarved select gate a step of a
* fiftieth of a cycle scattered the periods by about 2 ps from cycle to cycle.
let tmax = tstep / 2
tran $&tstep $&tstop 0 $&tmax uic
set wr_singlescale
set wr_vecnames
wrdata ring_tune.data v(fb) v(vctrl)
.endc
.end
