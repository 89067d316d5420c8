* bromdll settling run: behavioural ring and dividers, detector, pump, sampler and bias on transistors
.include header.spice
.include cells.spice
.include stdcells.spice

.param fref=85e6 tstop=1u tstep=50p vpre=0.6 hold=32
.param ramp_ref_g=60p fall_ref_g=55p ramp_fb_g=60p fall_fb_g=55p ramp_inj=55p fall_inj=32p
.param ramp_own=55p fall_own=32p ramp_samp=95p fall_samp=70p
.param lsb={2/65536}
.include params.spice

.option method=trap
* XSPICE tightens trtol to 1 by default, which multiplies the steps; the step limit bounds the error
.option xtrtol=7
.option klu

* supplies: the blocks, and the logic's cells
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* bias, the ring's control stage as the load on v_low and vctrl, pump with C_int, detector, sampler
xbias vdda 0 bias_en ibias v_low bias
xvtoi vdda 0 vctrl v_low vp vn ring_vtoi
xpfd vdda 0 ref_g fb_g 0 pump_on up dn pfd
xpump vdda 0 up dn pump_on band2 band1 band0 trim4 trim3 trim2 trim1 trim0 ibias clamp v_low vctrl pump
xbbpd vdda 0 inj own samp bb bbpd

* vctrl as a 16-bit word: bit k of floor(v/lsb) is floor(v/(lsb 2^k)) - 2 floor(v/(lsb 2^(k+1)))
.func word_bit(k) {floor(v(vctrl)/(lsb*pwr(2, k))) - 2*floor(v(vctrl)/(lsb*pwr(2, k + 1)))}
bw15 w15 0 v={vdd*word_bit(15)}
bw14 w14 0 v={vdd*word_bit(14)}
bw13 w13 0 v={vdd*word_bit(13)}
bw12 w12 0 v={vdd*word_bit(12)}
bw11 w11 0 v={vdd*word_bit(11)}
bw10 w10 0 v={vdd*word_bit(10)}
bw9 w9 0 v={vdd*word_bit(9)}
bw8 w8 0 v={vdd*word_bit(8)}
bw7 w7 0 v={vdd*word_bit(7)}
bw6 w6 0 v={vdd*word_bit(6)}
bw5 w5 0 v={vdd*word_bit(5)}
bw4 w4 0 v={vdd*word_bit(4)}
bw3 w3 0 v={vdd*word_bit(3)}
bw2 w2 0 v={vdd*word_bit(2)}
bw1 w1 0 v={vdd*word_bit(1)}
bw0 w0 0 v={vdd*word_bit(0)}

* the word and the sampler's vote, registered on a sampling clock whose edges come ahead of the
* reference's and between them by the register's delay (clk_delay and a rise or fall delay, 2 ps),
* so that the co-simulation's inputs change at one time a step: d_cosim drops an output when
* inputs at two times follow it in one step
abits [w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 bb]
+ [w15_b w14_b w13_b w12_b w11_b w10_b w9_b w8_b w7_b w6_b w5_b w4_b w3_b w2_b w1_b w0_b bb_b] bits_in
.model bits_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aw15 w15_b sample null null w15_d null sampled
aw14 w14_b sample null null w14_d null sampled
aw13 w13_b sample null null w13_d null sampled
aw12 w12_b sample null null w12_d null sampled
aw11 w11_b sample null null w11_d null sampled
aw10 w10_b sample null null w10_d null sampled
aw9 w9_b sample null null w9_d null sampled
aw8 w8_b sample null null w8_d null sampled
aw7 w7_b sample null null w7_d null sampled
aw6 w6_b sample null null w6_d null sampled
aw5 w5_b sample null null w5_d null sampled
aw4 w4_b sample null null w4_d null sampled
aw3 w3_b sample null null w3_d null sampled
aw2 w2_b sample null null w2_d null sampled
aw1 w1_b sample null null w1_d null sampled
aw0 w0_b sample null null w0_d null sampled
abb bb_b sample null null bb_d null sampled
.model sampled d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

* reset, the logic's reference with its start-up burst, the ring's reference with exact edges and
* the sampling clock
areference [rst_n ref_logic ref_ring sample] reference_source
.model reference_source d_source(input_file="reference.txt")

* register writes from the bench, made by python/mdll/registers.py
aregisters [reg_clk reg_en reg_we reg_addr2 reg_addr1 reg_addr0
+ reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0] register_writes
.model register_writes d_source(input_file="registers.txt")

* logic, ring and dividers, co-simulated as one model; cosim.spice, from the bench, holds its
* .model line with the library, the ring's parameters and the output delay, by which the ring
* places its edges ahead
asettle [rst_n ref_logic ref_ring bb_d reg_clk reg_en reg_we reg_addr2 reg_addr1 reg_addr0
+ reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ w15_d w14_d w13_d w12_d w11_d w10_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d]
+ [band2_l band1_l band0_l trim4_l trim3_l trim2_l trim1_l trim0_l inj_en_l pump_on_l clamp_l bias_en_l
+ lock_l lol_l step2_l step1_l step0_l
+ ref_g_d fb_g_d inj_d own_d samp_d early_d late_first_d div8_d div32_d] settle_model
.include cosim.spice

* window edges with the ring's fitted rise and fall times
aref_g [ref_g_d] [ref_g] edge_ref_g
.model edge_ref_g dac_bridge out_low=0 out_high={vdd} t_rise={ramp_ref_g} t_fall={fall_ref_g}
afb_g [fb_g_d] [fb_g] edge_fb_g
.model edge_fb_g dac_bridge out_low=0 out_high={vdd} t_rise={ramp_fb_g} t_fall={fall_fb_g}
ainj [inj_d] [inj] edge_inj
.model edge_inj dac_bridge out_low=0 out_high={vdd} t_rise={ramp_inj} t_fall={fall_inj}
aown [own_d] [own] edge_own
.model edge_own dac_bridge out_low=0 out_high={vdd} t_rise={ramp_own} t_fall={fall_own}
asamp [samp_d] [samp] edge_samp
.model edge_samp dac_bridge out_low=0 out_high={vdd} t_rise={ramp_samp} t_fall={fall_samp}

* the logic's outputs through its own cells
abridge_out [band2_l band1_l band0_l trim4_l trim3_l trim2_l trim1_l trim0_l pump_on_l clamp_l bias_en_l]
+ [band2_a band1_a band0_a trim4_a trim3_a trim2_a trim1_a trim0_a pump_on_a clamp_a bias_en_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
xo_band2 band2_a 0 0 vddl vddl band2 sky130_fd_sc_hd__buf_2
xo_band1 band1_a 0 0 vddl vddl band1 sky130_fd_sc_hd__buf_2
xo_band0 band0_a 0 0 vddl vddl band0 sky130_fd_sc_hd__buf_2
xo_trim4 trim4_a 0 0 vddl vddl trim4 sky130_fd_sc_hd__buf_2
xo_trim3 trim3_a 0 0 vddl vddl trim3 sky130_fd_sc_hd__buf_2
xo_trim2 trim2_a 0 0 vddl vddl trim2 sky130_fd_sc_hd__buf_2
xo_trim1 trim1_a 0 0 vddl vddl trim1 sky130_fd_sc_hd__buf_2
xo_trim0 trim0_a 0 0 vddl vddl trim0 sky130_fd_sc_hd__buf_2
xo_pump_on pump_on_a 0 0 vddl vddl pump_on sky130_fd_sc_hd__buf_2
xo_clamp clamp_a 0 0 vddl vddl clamp sky130_fd_sc_hd__buf_2
xo_bias_en bias_en_a 0 0 vddl vddl bias_en sky130_fd_sc_hd__buf_2

* lock on an analog node, where the run can stop on it
alock [lock_l] [lock_a] logic_out

.csparam fref={fref}
.csparam hold={hold}
.csparam tstop={tstop}

.save v(vctrl) v(ref_g) v(fb_g) v(inj) v(own) v(samp) v(bb) v(lock_a) i(vdda)

* operating point of the bias, the ring's control stage and the pump in the bias step, from the bench
.include start.spice
.ic v(vctrl)={vpre}

.tran {tstep} {tstop} 0 {tstep} uic

.control
set num_threads=1

* run until lock, then for the held frames, or to tstop
stop when v(lock_a) > 0.8
run
let now = time[length(time) - 1]
echo "first_stop = $&now"
if now < tstop - 1e-12
  let hold_end = now + hold / fref
  delete all
  stop when time > $&hold_end
  resume
end
let now = time[length(time) - 1]
echo "last_time = $&now"
rusage all

set wr_singlescale
set wr_vecnames
wrdata loop_settle.data v(vctrl) v(ref_g) v(fb_g) v(inj) v(own) v(samp) v(bb) v(lock_a)
eprvcd lock_l lol_l step2_l step1_l step0_l band2_l band1_l band0_l trim4_l trim3_l trim2_l trim1_l trim0_l
+ inj_en_l pump_on_l bb_d early_d late_first_d ref_logic div32_d > loop_settle.vcd
.endc

.end
