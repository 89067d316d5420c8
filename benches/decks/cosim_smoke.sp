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
* div8 falls a third of a frame after the reference, as the select counter gives it in lock
vdiv8 div8_source 0 pulse(0 {vdd} {1n+0.84/f_ref} 50p 50p {0.5/f_ref-50p} {1/f_ref})
rdiv8 div8_source div8_pin 50
vdiv32 div32_source 0 pulse(0 {vdd} 3n 50p 50p {2/f_ref-50p} {4/f_ref})
rdiv32 div32_source div32_pin 50

* Sampler stand-in, set in four frames of seven, 2 ns after the reference edge
vbb bb_source 0 pulse(0 {vdd} 3n 50p 50p {4/f_ref-50p} {7/f_ref})
rbb bb_source bb_pin 50

* Reset and the ring's flags
vrst rst_n_source 0 pwl(0 0 40n 0 40.1n {vdd})
rrst rst_n_source rst_n_pin 50
vearly early_source 0 0
rearly early_source early_pin 50
vlate late_first_source 0 0
rlate late_first_source late_first_pin 50

* Input cells of the logic
xin_rst_n rst_n_pin 0 0 vdd vdd rst_n_cell sky130_fd_sc_hd__buf_2
xin_ref ref_pin 0 0 vdd vdd ref_cell sky130_fd_sc_hd__buf_2
xin_div8 div8_pin 0 0 vdd vdd div8_cell sky130_fd_sc_hd__buf_2
xin_div32 div32_pin 0 0 vdd vdd div32_cell sky130_fd_sc_hd__buf_2
xin_bb bb_pin 0 0 vdd vdd bb_cell sky130_fd_sc_hd__buf_2
xin_early early_pin 0 0 vdd vdd early_cell sky130_fd_sc_hd__buf_2
xin_late_first late_first_pin 0 0 vdd vdd late_first_cell sky130_fd_sc_hd__buf_2

abridge_in [rst_n_cell ref_cell div8_cell div32_cell bb_cell early_cell late_first_cell]
+ [rst_n_d ref_d div8_d div32_d bb_d early_d late_first_d] logic_in
.model logic_in adc_bridge in_low={vdd/3} in_high={2*vdd/3} rise_delay=1p fall_delay=1p

* Register writes, made by python -m mdll.registers
* MANUAL band 5 trim 9, then CONTROL with trim_manual, trim_step and restart
* on a 50 MHz reg_clk from 320 ns.
aregisters [reg_clk reg_en reg_we reg_addr2 reg_addr1 reg_addr0
+ reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0] register_writes
.model register_writes d_source(input_file="registers.txt")

* Logic
alogic [rst_n_d ref_d div8_d div32_d bb_d early_d late_first_d reg_clk reg_en reg_we reg_addr2 reg_addr1 reg_addr0
+ reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [band2_d band1_d band0_d trim4_d trim3_d trim2_d trim1_d trim0_d inj_en_d pump_on_d clamp_d bias_en_d
+ lock_d lol_d search_done_d step2_d step1_d step0_d
+ count12_d count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d
+ count1_d count0_d count_valid_d] logic_model
.model logic_model d_cosim simulation=cosim_lib delay=100p

abridge_out [band2_d band1_d band0_d trim4_d trim3_d trim2_d trim1_d trim0_d inj_en_d pump_on_d clamp_d bias_en_d
+ lock_d lol_d search_done_d step2_d step1_d step0_d
+ count12_d count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d
+ count1_d count0_d count_valid_d]
+ [band2_a band1_a band0_a trim4_a trim3_a trim2_a trim1_a trim0_a inj_en_a pump_on_a clamp_a bias_en_a
+ lock_a lol_a search_done_a step2_a step1_a step0_a
+ count12_a count11_a count10_a count9_a count8_a count7_a count6_a count5_a count4_a count3_a count2_a
+ count1_a count0_a count_valid_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* Output cells and loads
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
xout_step2 step2_a 0 0 vdd vdd step2 sky130_fd_sc_hd__buf_2
xout_step1 step1_a 0 0 vdd vdd step1 sky130_fd_sc_hd__buf_2
xout_step0 step0_a 0 0 vdd vdd step0 sky130_fd_sc_hd__buf_2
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
cload_step2 step2 0 5f
cload_step1 step1 0 5f
cload_step0 step0 0 5f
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

.control
set num_threads=1
tran 10p 2.6u 0 100p

* Save the buffered outputs
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.data v(ref_pin) v(bb_pin) v(rst_n_pin) v(band2) v(band1) v(band0) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(inj_en) v(pump_on) v(clamp) v(bias_en) v(lock) v(lol) v(search_done) v(step2) v(step1) v(step0) v(count5) v(count_valid)

* Measure the reference period
let half = v(vdd)[0] / 2
meas tran ref_second when v(ref_pin)=$&half rise=2
meas tran ref_twelfth when v(ref_pin)=$&half rise=12
let frame = (ref_twelfth - ref_second) / 10

* Time the sequence
* The first sequence runs the band search with vctrl clamped until the
* register writes restart it with band_manual. The trim then goes from 16 to
* the preset 9 (trim4 falls), and the first tracker step goes down to 8
* (trim0 falls), because bb votes lower in most blocks.
let read_time = 2.59e-6
meas tran reset_release when v(rst_n_pin)=$&half rise=1
meas tran bias_on when v(bias_en)=$&half rise=1
meas tran bias_low min v(bias_en) from=200n to=$&read_time
meas tran search_on when v(clamp)=$&half rise=1
meas tran restart when v(clamp)=$&half fall=1
meas tran search_injection max v(inj_en) from=$&search_on to=$&restart
meas tran injection_again when v(inj_en)=$&half rise=1
meas tran trim_load when v(trim4)=$&half fall=1
meas tran tracker_on when v(search_done)=$&half rise=1
meas tran tracker_step when v(trim0)=$&half fall=1
meas tran first_count when v(count_valid)=$&half rise=1
let bias_frame = (bias_on - reset_release) / frame
let search_frames = (search_on - bias_on) / frame
let restart_frame = (restart - reset_release) / frame
let injection_frames = (injection_again - restart) / frame
let hold_frames = (trim_load - injection_again) / frame
let settle_frames = (tracker_on - trim_load) / frame
let step_frames = (tracker_step - trim_load) / frame
let count_frame = (first_count - reset_release) / frame
echo "bias_frame = $&bias_frame"
echo "search_frames = $&search_frames"
echo "restart_frame = $&restart_frame"
echo "injection_frames = $&injection_frames"
echo "hold_frames = $&hold_frames"
echo "settle_frames = $&settle_frames"
echo "step_frames = $&step_frames"
echo "count_frame = $&count_frame"

* Read the codes
let band_code = 0
let trim_loaded = 0
let step_code = 0
let count_word = 0
foreach bit 2 1 0
  meas tran band_bit find v(band$bit) at=$&read_time
  meas tran step_bit find v(step$bit) at=$&read_time
  let band_code = band_code + (band_bit gt half) * 2^$bit
  let step_code = step_code + (step_bit gt half) * 2^$bit
end
foreach bit 4 3 2 1 0
  meas tran trim_bit find v(trim$bit) when v(search_done)=$&half rise=1
  let trim_loaded = trim_loaded + (trim_bit gt half) * 2^$bit
end
foreach bit 12 11 10 9 8 7 6 5 4 3 2 1 0
  meas tran count_bit find v(count$bit) when v(count_valid)=$&half fall=1
  let count_word = count_word + (count_bit gt half) * 2^$bit
end
echo "band_code = $&band_code"
echo "trim_loaded = $&trim_loaded"
echo "step_code = $&step_code"
echo "count_word = $&count_word"

* Check the sequence
if bias_low lt half
  echo "Error: bias_en fell after it rose"
end
if abs(bias_frame - 2.5) gt 1
  echo "Error: bias_en rose $&bias_frame frames after reset"
end
if abs(search_frames - 16) gt 0.5
  echo "Error: the band search began $&search_frames frames after bias_en, not 16"
end
if search_injection gt half
  echo "Error: injection came on during the band search"
end
if abs(injection_frames - 16) gt 0.5
  echo "Error: injection came back $&injection_frames frames after the restart, not 16"
end
if abs(hold_frames - 41) gt 0.5
  echo "Error: the preset loaded $&hold_frames frames after injection, not 41"
end
if abs(settle_frames - 12) gt 0.5
  echo "Error: the tracker started $&settle_frames frames after the load, not 12"
end
if abs(step_frames - 28) gt 0.5
  echo "Error: the first tracker step came $&step_frames frames after the load, not 28"
end
if band_code ne 5
  echo "Error: band $&band_code, not 5"
end
if trim_loaded ne 9
  echo "Error: trim $&trim_loaded after the load, not 9"
end
if step_code ne 5
  echo "Error: step $&step_code at the end, not 5"
end
if count_word ne 32
  echo "Error: the first count is $&count_word, not 32"
end
.endc

.end
