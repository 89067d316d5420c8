* bromdll loop on transistors with held codes
.include header.spice
.include cells.spice
.include stdcells.spice
.include top.spice

.param fref=85e6 tstop=1u tstep=20p vpre=0.8
.include params.spice

.option method=trap
* XSPICE tightens trtol to 1 by default, which multiplies the steps; the step limit bounds the error
.option xtrtol=7
.option klu

* supplies: the macro, and the output cells of the logic
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* reference with real edges behind 50 ohm
.include reference.spice
rref ref_source ref_in 50

* the macro, started from its operating point with bias_en high
xdut vdda 0 ref_in bias_en band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ inj_en pump_on clamp clk_out div8 div32 bb early late_first mdll
cload clk_out 0 200f

* codes and enables as the logic would hold them, with 80 ps edges, written by the bench
.include controls.spice

* output cells of the logic
xo_band2 band2_a 0 0 vddl vddl band2 sky130_fd_sc_hd__buf_2
xo_band1 band1_a 0 0 vddl vddl band1 sky130_fd_sc_hd__buf_2
xo_band0 band0_a 0 0 vddl vddl band0 sky130_fd_sc_hd__buf_2
xo_trim4 trim4_a 0 0 vddl vddl trim4 sky130_fd_sc_hd__buf_2
xo_trim3 trim3_a 0 0 vddl vddl trim3 sky130_fd_sc_hd__buf_2
xo_trim2 trim2_a 0 0 vddl vddl trim2 sky130_fd_sc_hd__buf_2
xo_trim1 trim1_a 0 0 vddl vddl trim1 sky130_fd_sc_hd__buf_2
xo_trim0 trim0_a 0 0 vddl vddl trim0 sky130_fd_sc_hd__buf_2
xo_inj_en inj_en_a 0 0 vddl vddl inj_en sky130_fd_sc_hd__buf_2
xo_pump_on pump_on_a 0 0 vddl vddl pump_on sky130_fd_sc_hd__buf_2
xo_clamp clamp_a 0 0 vddl vddl clamp sky130_fd_sc_hd__buf_2
xo_bias_en bias_en_a 0 0 vddl vddl bias_en sky130_fd_sc_hd__buf_2

.save v(clk_out) v(ref_in) v(xdut.vctrl) v(xdut.ref_g) v(xdut.fb_g) v(div32) v(bb) v(early) v(late_first)
+ v(inj_en) v(xdut.fb) v(xdut.xring.win) i(vdda) i(vddl)

* operating point of the bias and the pump, and a ring phase, from the bench
.include start.spice

* preset control voltage, held by a bench switch until injection starts
.ic v(xdut.vctrl)={vpre}
vpreset preset 0 {vpre}
bpreset hold 0 v={vdd}-v(inj_en)
spreset xdut.vctrl preset hold 0 preset_switch
.model preset_switch sw vt={vdd/2} vh=0.1 ron=100 roff=1e12

.tran {tstep} {tstop} 0 {tstep} uic

.control
set num_threads=1
run
rusage all

set wr_singlescale
set wr_vecnames
wrdata loop.data v(clk_out) v(ref_in) v(xdut.vctrl) v(xdut.ref_g) v(xdut.fb_g) v(div32) v(bb) v(early) v(late_first) v(inj_en) v(xdut.fb) v(xdut.xring.win) i(vdda) i(vddl)
.endc

.end
