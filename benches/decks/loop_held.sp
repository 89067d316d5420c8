* bromdll loop on transistors started in lock
.include header.spice
.include cells.spice
.include stdcells.spice
.include top.spice

.param fref=85e6 tstop=1u tstep=20p vstart=0.8
.param cosim_lib="../../cosim/mdll_logic.so"
.include params.spice

.option method=trap
* XSPICE tightens trtol to 1 by default, which multiplies the steps; the step limit bounds the error
.option xtrtol=7
.option klu

* supplies: the macro, and the logic's cells
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* reference with real edges behind 50 ohm, written by the bench with its phase steps
.include reference.spice
rref ref_source ref_in 50

* the macro and the serializer's clock input
xdut vdda 0 ref_in bias_en band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ inj_en pump_on clamp clk_out div8 div32 bb early late_first mdll
cload clk_out 0 200f

* logic, co-simulated, with its bench prelude and output cells
.include logic.spice

* start point: bias, ring control stage and pump at their own operating point, the ring held
* off balance while ngspice finds the whole circuit's, then released; vctrl from the bench
.include start.spice
.ic v(xdut.vctrl)={vstart}

.save v(clk_out) v(ref_in) v(xdut.vctrl) v(xdut.ref_g) v(xdut.fb_g) v(div32) v(bb) v(early) v(late_first)
+ v(inj_en) v(pump_on) v(xdut.fb) v(xdut.xring.win) i(vdda) i(vddl)

.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
run
rusage all

* analog record and the logic's status
set wr_singlescale
set wr_vecnames
wrdata loop.data v(clk_out) v(ref_in) v(xdut.vctrl) v(xdut.ref_g) v(xdut.fb_g) v(div32) v(bb) v(early) v(late_first) v(inj_en) v(pump_on) v(xdut.fb) v(xdut.xring.win) i(vdda) i(vddl)
.include record.spice
.endc

.end
