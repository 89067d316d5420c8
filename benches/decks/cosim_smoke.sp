* bromdll logic co-simulation smoke test

.include header.spice
.include cells.spice
.include stdcells.spice

* Library built by make cosim, relative to a run folder under build/runs
.param cosim_lib="../../cosim/mdll_logic.so"
.param f_ref=85e6
.include params.spice

.option method=trap

vsupply vdd 0 {vdd}

* Clocks
vref ref_source 0 pulse(0 {vdd} 1n 50p 50p {0.5/f_ref-50p} {1/f_ref})
rref ref_source ref_pin 50
vdiv32 div32_source 0 pulse(0 {vdd} 3n 50p 50p {2/f_ref-50p} {4/f_ref})
rdiv32 div32_source div32_pin 50

* Sampler stand-in, early in four frames of seven
vbb bb_source 0 pulse(0 {vdd} 5n 50p 50p {4/f_ref-50p} {7/f_ref})
rbb bb_source bb_pin 50

* Reset and static inputs
vrst rst_n_source 0 pwl(0 0 40n 0 40.1n {vdd})
rrst rst_n_source rst_n_pin 50
vearly early_source 0 0
rearly early_source early_pin 50
vlate late_first_source 0 0
rlate late_first_source late_first_pin 50
vband2 band_preset2_source 0 {vdd}
rband2 band_preset2_source band_preset2_pin 50
vband1 band_preset1_source 0 0
rband1 band_preset1_source band_preset1_pin 50
vband0 band_preset0_source 0 {vdd}
rband0 band_preset0_source band_preset0_pin 50
vfast trim_fast_source 0 {vdd}
rfast trim_fast_source trim_fast_pin 50

* Input cells of the logic
xin_rst_n rst_n_pin 0 0 vdd vdd rst_n_cell sky130_fd_sc_hd__buf_2
xin_ref ref_pin 0 0 vdd vdd ref_cell sky130_fd_sc_hd__buf_2
xin_div32 div32_pin 0 0 vdd vdd div32_cell sky130_fd_sc_hd__buf_2
xin_bb bb_pin 0 0 vdd vdd bb_cell sky130_fd_sc_hd__buf_2
xin_early early_pin 0 0 vdd vdd early_cell sky130_fd_sc_hd__buf_2
xin_late_first late_first_pin 0 0 vdd vdd late_first_cell sky130_fd_sc_hd__buf_2
xin_band_preset2 band_preset2_pin 0 0 vdd vdd band_preset2_cell sky130_fd_sc_hd__buf_2
xin_band_preset1 band_preset1_pin 0 0 vdd vdd band_preset1_cell sky130_fd_sc_hd__buf_2
xin_band_preset0 band_preset0_pin 0 0 vdd vdd band_preset0_cell sky130_fd_sc_hd__buf_2
xin_trim_fast trim_fast_pin 0 0 vdd vdd trim_fast_cell sky130_fd_sc_hd__buf_2

* Logic
abridge_in [rst_n_cell ref_cell div32_cell bb_cell early_cell late_first_cell band_preset2_cell band_preset1_cell band_preset0_cell trim_fast_cell]
+ [rst_n_d ref_d div32_d bb_d early_d late_first_d band_preset2_d band_preset1_d band_preset0_d trim_fast_d] logic_in
.model logic_in adc_bridge in_low={vdd/3} in_high={2*vdd/3} rise_delay=1p fall_delay=1p

alogic [rst_n_d ref_d div32_d bb_d early_d late_first_d band_preset2_d band_preset1_d band_preset0_d trim_fast_d]
+ [band2_d band1_d band0_d trim4_d trim3_d trim2_d trim1_d trim0_d inj_en_d pump_on_d
+ clamp_d bias_en_d lock_d lol_d search_done_d count12_d count11_d count10_d count9_d count8_d
+ count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d count_valid_d] logic_model
.model logic_model d_cosim simulation=cosim_lib delay=100p

abridge_out [band2_d band1_d band0_d trim4_d trim3_d trim2_d trim1_d trim0_d inj_en_d pump_on_d clamp_d bias_en_d lock_d lol_d search_done_d
+ count12_d count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d count_valid_d]
+ [band2_a band1_a band0_a trim4_a trim3_a trim2_a trim1_a trim0_a inj_en_a pump_on_a clamp_a bias_en_a lock_a lol_a search_done_a
+ count12_a count11_a count10_a count9_a count8_a count7_a count6_a count5_a count4_a count3_a count2_a count1_a count0_a count_valid_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* Output buffers and loads
xout_band2 band2_a 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xout_band1 band1_a 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xout_band0 band0_a 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xout_trim4 trim4_a 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xout_trim3 trim3_a 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xout_trim2 trim2_a 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xout_trim1 trim1_a 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xout_trim0 trim0_a 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xout_inj_en inj_en_a 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2
xout_pump_on pump_on_a 0 0 vdd vdd pump_on sky130_fd_sc_hd__buf_2
xout_clamp clamp_a 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2
xout_bias_en bias_en_a 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xout_lock lock_a 0 0 vdd vdd lock sky130_fd_sc_hd__buf_2
xout_lol lol_a 0 0 vdd vdd lol sky130_fd_sc_hd__buf_2
xout_search_done search_done_a 0 0 vdd vdd search_done sky130_fd_sc_hd__buf_2
xout_count12 count12_a 0 0 vdd vdd count12 sky130_fd_sc_hd__buf_2
xout_count11 count11_a 0 0 vdd vdd count11 sky130_fd_sc_hd__buf_2
xout_count10 count10_a 0 0 vdd vdd count10 sky130_fd_sc_hd__buf_2
xout_count9 count9_a 0 0 vdd vdd count9 sky130_fd_sc_hd__buf_2
xout_count8 count8_a 0 0 vdd vdd count8 sky130_fd_sc_hd__buf_2
xout_count7 count7_a 0 0 vdd vdd count7 sky130_fd_sc_hd__buf_2
xout_count6 count6_a 0 0 vdd vdd count6 sky130_fd_sc_hd__buf_2
xout_count5 count5_a 0 0 vdd vdd count5 sky130_fd_sc_hd__buf_2
xout_count4 count4_a 0 0 vdd vdd count4 sky130_fd_sc_hd__buf_2
xout_count3 count3_a 0 0 vdd vdd count3 sky130_fd_sc_hd__buf_2
xout_count2 count2_a 0 0 vdd vdd count2 sky130_fd_sc_hd__buf_2
xout_count1 count1_a 0 0 vdd vdd count1 sky130_fd_sc_hd__buf_2
xout_count0 count0_a 0 0 vdd vdd count0 sky130_fd_sc_hd__buf_2
xout_count_valid count_valid_a 0 0 vdd vdd count_valid sky130_fd_sc_hd__buf_2
cload_band2 band2 0 5f
cload_band1 band1 0 5f
cload_band0 band0 0 5f
cload_trim4 trim4 0 5f
cload_trim3 trim3 0 5f
cload_trim2 trim2 0 5f
cload_trim1 trim1 0 5f
cload_trim0 trim0 0 5f
cload_inj_en inj_en 0 5f
cload_pump_on pump_on 0 5f
cload_clamp clamp 0 5f
cload_bias_en bias_en 0 5f
cload_lock lock 0 5f
cload_lol lol 0 5f
cload_search_done search_done 0 5f
cload_count12 count12 0 5f
cload_count11 count11 0 5f
cload_count10 count10 0 5f
cload_count9 count9 0 5f
cload_count8 count8 0 5f
cload_count7 count7 0 5f
cload_count6 count6 0 5f
cload_count5 count5 0 5f
cload_count4 count4 0 5f
cload_count3 count3 0 5f
cload_count2 count2 0 5f
cload_count1 count1 0 5f
cload_count0 count0 0 5f
cload_count_valid count_valid 0 5f

* Sequence timing
.meas tran bias_on when v(bias_en)='vdd/2' rise=1
.meas tran loop_on when v(inj_en)='vdd/2' rise=1
.meas tran clamp_off when v(clamp)='vdd/2' fall=1
.meas tran search_end when v(search_done)='vdd/2' rise=1
.meas tran first_count when v(count_valid)='vdd/2' rise=1

.control
set num_threads=1
tran 10p 4u 0 100p

* Save the buffered outputs
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.data v(ref_pin) v(div32_pin) v(bb_pin) v(rst_n_pin) v(band2) v(band1) v(band0) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(inj_en) v(pump_on) v(clamp) v(bias_en) v(lock) v(lol) v(search_done) v(count12) v(count11) v(count10) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0) v(count_valid)

* Read the final codes
let last = length(time) - 1
let half = v(vdd)[last] / 2
let trim_code = (v(trim4)[last] gt half) * 16 + (v(trim3)[last] gt half) * 8 + (v(trim2)[last] gt half) * 4 + (v(trim1)[last] gt half) * 2 + (v(trim0)[last] gt half) * 1
let count_word = (v(count12)[last] gt half) * 4096 + (v(count11)[last] gt half) * 2048 + (v(count10)[last] gt half) * 1024 + (v(count9)[last] gt half) * 512 + (v(count8)[last] gt half) * 256 + (v(count7)[last] gt half) * 128 + (v(count6)[last] gt half) * 64 + (v(count5)[last] gt half) * 32 + (v(count4)[last] gt half) * 16 + (v(count3)[last] gt half) * 8 + (v(count2)[last] gt half) * 4 + (v(count1)[last] gt half) * 2 + (v(count0)[last] gt half) * 1
let band_code = (v(band2)[last] gt half) * 4 + (v(band1)[last] gt half) * 2 + (v(band0)[last] gt half) * 1
echo "trim_code = $&trim_code"
echo "count_word = $&count_word"
echo "band_code = $&band_code"
.endc

.end
