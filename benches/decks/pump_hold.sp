pump held: C_int and vctrl leakage
.include header.spice
.include cells.spice
.include stdcells.spice

* set bench defaults, params.spice overrides them
.param band=0 vc=0.85 code=16 itest=10u tpulse=30n wpulse=10n tstop=70n
.include params.spice

.param bit(code, index)={vdd*(floor(code/pwr(2, index)) - 2*floor(code/pwr(2, index + 1)))}

* supplies
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* bias from the bias block
ven_level en_level 0 {vdd}
xen_buf en_level 0 0 vdd_bench vdd_bench bias_en sky130_fd_sc_hd__buf_2
xbias vdd 0 bias_en ibias v_low bias

* hold: pump_on, up, dn and clamp low through kit buffers, trim and band set
vlow_level low_level 0 0
xup_buf low_level 0 0 vdd_bench vdd_bench up sky130_fd_sc_hd__buf_2
xdn_buf low_level 0 0 vdd_bench vdd_bench dn sky130_fd_sc_hd__buf_2
xon_buf low_level 0 0 vdd_bench vdd_bench pump_on sky130_fd_sc_hd__buf_2
xclamp_buf low_level 0 0 vdd_bench vdd_bench clamp sky130_fd_sc_hd__buf_2
vband2_level band2_level 0 {bit(band, 2)}
vband1_level band1_level 0 {bit(band, 1)}
vband0_level band0_level 0 {bit(band, 0)}
xband2_buf band2_level 0 0 vdd_bench vdd_bench band2 sky130_fd_sc_hd__buf_2
xband1_buf band1_level 0 0 vdd_bench vdd_bench band1 sky130_fd_sc_hd__buf_2
xband0_buf band0_level 0 0 vdd_bench vdd_bench band0 sky130_fd_sc_hd__buf_2
vtrim4_level trim4_level 0 {bit(code, 4)}
vtrim3_level trim3_level 0 {bit(code, 3)}
vtrim2_level trim2_level 0 {bit(code, 2)}
vtrim1_level trim1_level 0 {bit(code, 1)}
vtrim0_level trim0_level 0 {bit(code, 0)}
xtrim4_buf trim4_level 0 0 vdd_bench vdd_bench trim4 sky130_fd_sc_hd__buf_2
xtrim3_buf trim3_level 0 0 vdd_bench vdd_bench trim3 sky130_fd_sc_hd__buf_2
xtrim2_buf trim2_level 0 0 vdd_bench vdd_bench trim2 sky130_fd_sc_hd__buf_2
xtrim1_buf trim1_level 0 0 vdd_bench vdd_bench trim1 sky130_fd_sc_hd__buf_2
xtrim0_buf trim0_level 0 0 vdd_bench vdd_bench trim0 sky130_fd_sc_hd__buf_2

xpump vdd 0 up dn pump_on band2 band1 band0 trim4 trim3 trim2 trim1 trim0 ibias clamp v_low vctrl pump

* a known charge into the floating vctrl after a quiet stretch
itest 0 vctrl pulse(0 {itest} {tpulse} 10p 10p {wpulse} 1)
.ic v(vctrl)={vc}

.tran 10p {tstop}
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata pump_hold.data v(vctrl)
.endc
.end
