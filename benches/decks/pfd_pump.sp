pfd and pump charge a cycle over a sequence of trim codes
.include header.spice
.include cells.spice
.include stdcells.spice

* set bench defaults, params.spice overrides them
.param fref=85e6 band=4 vc=0.85 stop=100n tstep=10p
.include params.spice

.param bit(code, index)={vdd*(floor(code/pwr(2, index)) - 2*floor(code/pwr(2, index + 1)))}

* supply the blocks apart from the bench cells
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* bias from the bias block, enabled through the kit buffer
ven_level en_level 0 {vdd}
xen_buf en_level 0 0 vdd_bench vdd_bench bias_en sky130_fd_sc_hd__buf_2
xbias vdd 0 bias_en ibias v_low bias

* reference, feedback and trim levels come from stimulus.spice
.include stimulus.spice
xref_inv ref_n 0 0 vdd_bench vdd_bench ref_g sky130_fd_sc_hd__inv_2
xfb_inv fb_n 0 0 vdd_bench vdd_bench fb_g sky130_fd_sc_hd__inv_2

* drive logic inputs through buf_2
von_level on_level 0 {vdd}
vclamp_level clamp_level 0 0
vband2_level band2_level 0 {bit(band, 2)}
vband1_level band1_level 0 {bit(band, 1)}
vband0_level band0_level 0 {bit(band, 0)}
xon_buf on_level 0 0 vdd_bench vdd_bench pump_on sky130_fd_sc_hd__buf_2
xclamp_buf clamp_level 0 0 vdd_bench vdd_bench clamp sky130_fd_sc_hd__buf_2
xband2_buf band2_level 0 0 vdd_bench vdd_bench band2 sky130_fd_sc_hd__buf_2
xband1_buf band1_level 0 0 vdd_bench vdd_bench band1 sky130_fd_sc_hd__buf_2
xband0_buf band0_level 0 0 vdd_bench vdd_bench band0 sky130_fd_sc_hd__buf_2
xtrim4_buf trim4_level 0 0 vdd_bench vdd_bench trim4 sky130_fd_sc_hd__buf_2
xtrim3_buf trim3_level 0 0 vdd_bench vdd_bench trim3 sky130_fd_sc_hd__buf_2
xtrim2_buf trim2_level 0 0 vdd_bench vdd_bench trim2 sky130_fd_sc_hd__buf_2
xtrim1_buf trim1_level 0 0 vdd_bench vdd_bench trim1 sky130_fd_sc_hd__buf_2
xtrim0_buf trim0_level 0 0 vdd_bench vdd_bench trim0 sky130_fd_sc_hd__buf_2

* place the detector and the pump as in the loop
xpfd vdd 0 ref_g fb_g 0 pump_on up dn pfd
xpump vdd 0 up dn pump_on band2 band1 band0 trim4 trim3 trim2 trim1 trim0 ibias clamp v_low vctrl pump

* hold vctrl at its lock value
vc_source vc_level 0 {vc}
rhold vc_level vctrl 1

.tran 1p {stop} 0 {tstep}
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata pfd_pump.data v(ref_g) v(fb_g) i(vc_source)
.endc
.end
