pump output current and noise at the lock voltage
.include header.spice
.include cells.spice
.include stdcells.spice
.param band=5 vc=0.8 code=16 fstart=1e3 fstop=1e9
.include params.spice
.csparam fstart={fstart}
.csparam fstop={fstop}
.csparam vdd={vdd}

.param bit(code, index)={vdd*(floor(code/pwr(2, index)) - 2*floor(code/pwr(2, index + 1)))}

* supply the blocks apart from the bench cells
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* bias from the bias block
ven_level en_level 0 {vdd}
xen_buf en_level 0 0 vdd_bench vdd_bench bias_en sky130_fd_sc_hd__buf_2
xbias vdd 0 bias_en ibias v_low bias

* detector outputs and logic inputs as static levels through kit buffers
vup_level up_level 0 dc 0 ac 1
vdn_level dn_level 0 0
von_level on_level 0 {vdd}
vclamp_level clamp_level 0 0
vband2_level band2_level 0 {bit(band, 2)}
vband1_level band1_level 0 {bit(band, 1)}
vband0_level band0_level 0 {bit(band, 0)}
vtrim4_level trim4_level 0 {bit(code, 4)}
vtrim3_level trim3_level 0 {bit(code, 3)}
vtrim2_level trim2_level 0 {bit(code, 2)}
vtrim1_level trim1_level 0 {bit(code, 1)}
vtrim0_level trim0_level 0 {bit(code, 0)}
xup_buf up_level 0 0 vdd_bench vdd_bench up sky130_fd_sc_hd__buf_2
xdn_buf dn_level 0 0 vdd_bench vdd_bench dn sky130_fd_sc_hd__buf_2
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

* pump with vctrl held at its lock value; the held current is the pump's output
xpump vdd 0 up dn pump_on band2 band1 band0 trim4 trim3 trim2 trim1 trim0 ibias clamp v_low vctrl pump
vhold vctrl 0 {vc}
hsense sense 0 vhold 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* up alone, then down alone
alter vup_level dc=$&vdd
op
echo "current_up = $&i(vhold)"
alter vup_level dc=0
alter vdn_level dc=$&vdd
op
echo "current_down = $&i(vhold)"

* both on, as in the detector's reset overlap, then both off
alter vup_level dc=$&vdd
noise v(sense) vup_level dec 10 $&fstart $&fstop
setplot previous
wrdata pump_on.data onoise_spectrum
alter vup_level dc=0
alter vdn_level dc=0
op
echo "current_off = $&i(vhold)"
noise v(sense) vup_level dec 10 $&fstart $&fstop
setplot previous
wrdata pump_off.data onoise_spectrum
.endc
.end
