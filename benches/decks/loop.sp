* bromdll closed loop on transistors
.include header.spice
.include cells.spice
.include stdcells.spice
.include top.spice

.param fref=85e6 tstop=1u tstep=20p vpre=0.8
.param reset=5n
.param cosim_lib="../../cosim/mdll_logic.so"
.include params.spice

.option method=trap
* XSPICE tightens trtol to 1 by default, which multiplies the steps; the step limit bounds the error
.option xtrtol=7
* KLU moves the mean ring period by 0.01 ps and saves about a quarter of the CPU time
.option klu

* supplies: the macro, and the logic's cells
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* reference with real edges behind 50 ohm, written by the bench with its phase step
.include reference.spice
rref ref_source ref_in 50

* the macro
xdut vdda 0 ref_in bias_en band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ inj_en pump_on clamp clk_out div8 div32 bb early late_first mdll
* the serializer's clock input and its wire
cload clk_out 0 200f

* reset of the logic
vrst rst_source 0 pwl(0 0 {reset} 0 {reset+100p} {vdd})

* register writes from the bench, made by python/mdll/registers.py
aregisters [reg_clk reg_en reg_we reg_addr2 reg_addr1 reg_addr0
+ reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0] register_writes
.model register_writes d_source(input_file="registers.txt")

* logic, co-simulated
abridge_in [rst_source ref_in div8 div32 bb early late_first]
+ [rst_n_d ref_d div8_d div32_d bb_d early_d late_first_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

alogic [rst_n_d ref_d div8_d div32_d bb_d early_d late_first_d reg_clk reg_en reg_we reg_addr2 reg_addr1 reg_addr0
+ reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [band2_d band1_d band0_d trim4_d trim3_d trim2_d trim1_d trim0_d inj_en_d pump_on_d clamp_d bias_en_d
+ lock_d lol_d search_done_d step2_d step1_d step0_d
+ count12_d count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d
+ count1_d count0_d count_valid_d] logic_model
.model logic_model d_cosim simulation=cosim_lib delay=100p

abridge_out [band2_d band1_d band0_d trim4_d trim3_d trim2_d trim1_d trim0_d inj_en_d pump_on_d clamp_d bias_en_d]
+ [band2_a band1_a band0_a trim4_a trim3_a trim2_a trim1_a trim0_a inj_en_a pump_on_a clamp_a bias_en_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p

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

* keep only what the bench reads
.save v(clk_out) v(ref_in) v(xdut.vctrl) v(xdut.ref_g) v(xdut.fb_g) i(vdda) i(vddl)

* start point: bias, ring control stage and pump at their own operating point, the ring held
* off balance while ngspice finds the whole circuit's, then released; the preset vctrl is an
* initial value only
.include start.spice
.ic v(xdut.vctrl)={vpre}

.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
run
rusage all

* analog record and the logic's status
set wr_singlescale
set wr_vecnames
wrdata loop.data v(clk_out) v(ref_in) v(xdut.vctrl) v(xdut.ref_g) v(xdut.fb_g) i(vdda) i(vddl)
eprvcd lock_d lol_d search_done_d step2_d step1_d step0_d bb_d early_d late_first_d trim4_d trim3_d trim2_d trim1_d trim0_d count12_d count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d count_valid_d inj_en_d > loop.vcd
.endc

.end
