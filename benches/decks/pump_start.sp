pump start-up from bias_en, every node from 0 V
.include header.spice
.include cells.spice
.include stdcells.spice

* set bench defaults, params.spice overrides them
.param band=0 vc=0.85 ten=20n tcode=200n tstop=280n code_from=16 code_to=15 toff=1 ton=2
.include params.spice

.param bit(code, index)={vdd*(floor(code/pwr(2, index)) - 2*floor(code/pwr(2, index + 1)))}

* supplies and the enable through a kit buffer
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
venable enable_level 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
xenable enable_level 0 0 vdd_bench vdd_bench bias_en sky130_fd_sc_hd__buf_2
vhold vc_level 0 {vc}
von on_level 0 pwl(0 {vdd} {toff} {vdd} {toff + 100p} 0 {ton} 0 {ton + 100p} {vdd})

* one bias cell and one pump for each case
.subckt pump_case vdd vdd_bench on_level bias_en vc_level up_level dn_level t4 t3 t2 t1 t0 b2 b1 b0
xbias vdd 0 bias_en ibias v_low bias
xup up_level 0 0 vdd_bench vdd_bench up sky130_fd_sc_hd__buf_2
xdn dn_level 0 0 vdd_bench vdd_bench dn sky130_fd_sc_hd__buf_2
xon on_level 0 0 vdd_bench vdd_bench pump_on sky130_fd_sc_hd__buf_2
xclamp 0 0 0 vdd_bench vdd_bench clamp sky130_fd_sc_hd__buf_2
xtrim4 t4 0 0 vdd_bench vdd_bench trim4 sky130_fd_sc_hd__buf_2
xtrim3 t3 0 0 vdd_bench vdd_bench trim3 sky130_fd_sc_hd__buf_2
xtrim2 t2 0 0 vdd_bench vdd_bench trim2 sky130_fd_sc_hd__buf_2
xtrim1 t1 0 0 vdd_bench vdd_bench trim1 sky130_fd_sc_hd__buf_2
xtrim0 t0 0 0 vdd_bench vdd_bench trim0 sky130_fd_sc_hd__buf_2
xband2 b2 0 0 vdd_bench vdd_bench band2 sky130_fd_sc_hd__buf_2
xband1 b1 0 0 vdd_bench vdd_bench band1 sky130_fd_sc_hd__buf_2
xband0 b0 0 0 vdd_bench vdd_bench band0 sky130_fd_sc_hd__buf_2
xpump vdd 0 up dn pump_on band2 band1 band0 trim4 trim3 trim2 trim1 trim0 ibias clamp v_low vctrl pump
rsense vctrl sense 100
vsense sense vc_level 0
.ends

* band and code levels
vband2 b2 0 {bit(band, 2)}
vband1 b1 0 {bit(band, 1)}
vband0 b0 0 {bit(band, 0)}
vlow low 0 0
vhigh high 0 {vdd}
vmsb msb 0 {bit(16, 4)}
vstep4 s4 0 pwl(0 {bit(code_from, 4)} {tcode} {bit(code_from, 4)} {tcode + 100p} {bit(code_to, 4)})
vstep3 s3 0 pwl(0 {bit(code_from, 3)} {tcode} {bit(code_from, 3)} {tcode + 100p} {bit(code_to, 3)})
vstep2 s2 0 pwl(0 {bit(code_from, 2)} {tcode} {bit(code_from, 2)} {tcode + 100p} {bit(code_to, 2)})
vstep1 s1 0 pwl(0 {bit(code_from, 1)} {tcode} {bit(code_from, 1)} {tcode + 100p} {bit(code_to, 1)})
vstep0 s0 0 pwl(0 {bit(code_from, 0)} {tcode} {bit(code_from, 0)} {tcode + 100p} {bit(code_to, 0)})

* up and down held on at code 16, codes 0 and 31 idle, one code step
* pump_on is high throughout unless toff and ton set a hold
xup_case vdd vdd_bench on_level bias_en vc_level high low msb low low low low b2 b1 b0 pump_case
xdn_case vdd vdd_bench on_level bias_en vc_level low high msb low low low low b2 b1 b0 pump_case
xcode0 vdd vdd_bench on_level bias_en vc_level low low low low low low low b2 b1 b0 pump_case
xcode31 vdd vdd_bench on_level bias_en vc_level low low high high high high high b2 b1 b0 pump_case
xstep vdd vdd_bench on_level bias_en vc_level low low s4 s3 s2 s1 s0 b2 b1 b0 pump_case

* Damp trapezoidal ringing with xmu below 0.5, because each held vctrl is a stiff node
* whose current would otherwise alternate between steps until the next breakpoint.
.tran 0.1n {tstop} 0 1n uic
.option method=trap xmu=0.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata pump_start.data v(bias_en) v.xup_case.vsense#branch v.xdn_case.vsense#branch v.xcode0.vsense#branch v.xcode31.vsense#branch v.xstep.vsense#branch
.endc
.end
