* bromdll holdover on transistors
.include header.spice
.include cells.spice
.include stdcells.spice
.include top.spice

.param tstop=200n tstep=20p
.param cosim_lib="../../cosim/mdll_logic.so"
.include params.spice

.option method=trap
* XSPICE tightens trtol to 1 by default, which multiplies the steps; the step limit bounds the error
.option xtrtol=7
.option klu

* supplies: the macro, and the logic's cells
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* reference of the case, with real edges behind 50 ohm
.include reference.spice
rref ref_source ref_in 50

* the macro and the serializer's clock input
xdut vdda 0 ref_in bias_en band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ inj_en pump_on clamp clk_out div8 div32 bb early late_first mdll
cload clk_out 0 200f

* logic, co-simulated, with its bench prelude and output cells
.include logic.spice

* Initial conditions of the start, written by the bench: the locked operating point of the bias,
* the ring's control stage and the pump with the ring held off balance, or the state at the end of
* an earlier run. They hold only while ngspice finds the operating point; nothing holds vctrl after it.
.include start.spice

.save v(clk_out) v(ref_in) v(xdut.vctrl) v(early) v(late_first) v(inj_en) v(pump_on) v(xdut.fb)
+ v(xdut.xring.win) v(xdut.xring.rs)
.include save.spice

.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata holdover.data v(clk_out) v(ref_in) v(xdut.vctrl) v(early) v(late_first) v(inj_en) v(pump_on) v(xdut.fb) v(xdut.xring.win) v(xdut.xring.rs)
.include record.spice
.endc

.end
