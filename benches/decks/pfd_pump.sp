pfd and pump charge per reference cycle
.include header.spice
.include cells.spice
.include stdcells.spice

* set bench defaults, params.spice overrides them
.param fref=85e6 dt=0 width=600p band=4 trim=16 vc=0.85
.param pump_on=1 clamp=0 en=1 ref_on=1 late_delay=-1
.param rhold=1 rlow=5k cycles=4 tclamp=20n
.include params.spice

.param period={1/fref} start=3n stop={start + (cycles + 0.5)*period}
.param bit(code, index)={vdd*(floor(code/pwr(2, index)) - 2*floor(code/pwr(2, index + 1)))}

* supply the blocks apart from the bench cells
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* bias like the bias block output
ibias_source vdd_bench ibias 10u
xbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=1 m=1
vlow_source vlow_ideal 0 0.5
rlow vlow_ideal v_low {rlow}

* drive reference and feedback through kit inverters
* ref_on=0 keeps ref_g low, late_delay >= 0 raises late that long after fb_g.
vref_drive ref_n 0 pulse({vdd} {ref_on > 0.5 ? 0 : vdd} {start} 100p 100p {width} {period})
vfb_drive fb_n 0 pulse({vdd} 0 {start + dt} 100p 100p {width} {period})
vlate_level late_level 0 pulse(0 {late_delay < 0 ? 0 : vdd} {start + dt + max(late_delay, 0)} 100p 100p {width} {period})
xref_inv ref_n 0 0 vdd_bench vdd_bench ref_g sky130_fd_sc_hd__inv_2
xfb_inv fb_n 0 0 vdd_bench vdd_bench fb_g sky130_fd_sc_hd__inv_2

* drive logic inputs through buf_2
ven_level en_level 0 {en*vdd}
von_level on_level 0 {pump_on*vdd}
vclamp_level clamp_level 0 pwl(0 0 {tclamp} 0 {tclamp + 100p} {clamp*vdd})
vband2_level band2_level 0 {bit(band, 2)}
vband1_level band1_level 0 {bit(band, 1)}
vband0_level band0_level 0 {bit(band, 0)}
vtrim4_level trim4_level 0 {bit(trim, 4)}
vtrim3_level trim3_level 0 {bit(trim, 3)}
vtrim2_level trim2_level 0 {bit(trim, 2)}
vtrim1_level trim1_level 0 {bit(trim, 1)}
vtrim0_level trim0_level 0 {bit(trim, 0)}
xlate_buf late_level 0 0 vdd_bench vdd_bench late sky130_fd_sc_hd__buf_2
xen_buf en_level 0 0 vdd_bench vdd_bench en sky130_fd_sc_hd__buf_2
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

* place the detector and the pump
xpfd vdd 0 ref_g fb_g late en up dn pfd
xpump vdd 0 up dn pump_on band2 band1 band0 trim4 trim3 trim2 trim1 trim0 ibias clamp v_low vctrl pump

* hold vctrl at vc through rhold
* Above 1 Mohm vctrl floats from vc, which the leakage and clamp runs use.
vc_source vc_level 0 {vc}
rhold vc_level vctrl {rhold}
.ic v(vctrl)={vc}

* read bench numbers back as node voltages
* Control commands cannot see .param values, so each one the control block needs sits on a source.
vstop_value stop_value 0 {stop}
vperiod_value period_value 0 {period}
vstart_value start_value 0 {start}
vtclamp_value tclamp_value 0 {tclamp}
vclamp_value clamp_value 0 {clamp}
vfloat_value float_value 0 {rhold > 1e6 ? 1 : 0}

.tran 2p {stop} 0 5p

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let half = v(vdd)[0]/2
let t_end = v(stop_value)[0]
let t_begin = t_end - 3*v(period_value)[0]

* measure net charge over the last three cycles
meas tran charge integ i(vc_source) from=$&t_begin to=$&t_end
let charge_fc = charge/3*1e15
echo "charge_fc = $&charge_fc"

* measure the blocks' supply current
meas tran supply integ i(vsupply) from=$&t_begin to=$&t_end
let supply_ua = -supply/(t_end - t_begin)*1e6
echo "supply_ua = $&supply_ua"

* measure the last pulse widths at the detector outputs
* A failed meas prints an error line, so only outputs that pulsed are measured.
if vecmax(v(up)) > half
  meas tran up_rise when v(up)=$&half rise=last
  meas tran up_fall when v(up)=$&half fall=last
  let up_ps = (up_fall - up_rise)*1e12
  echo "up_ps = $&up_ps"
end
if vecmax(v(dn)) > half
  meas tran dn_rise when v(dn)=$&half rise=last
  meas tran dn_fall when v(dn)=$&half fall=last
  let dn_ps = (dn_fall - dn_rise)*1e12
  echo "dn_ps = $&dn_ps"
end

* measure the drift of a floating vctrl
if v(float_value)[0] > 0.5
  let t_first = v(start_value)[0]
  let t_last = t_end - v(period_value)[0]/2
  meas tran vctrl_first find v(vctrl) at=$&t_first
  meas tran vctrl_last find v(vctrl) at=$&t_last
  let drift_mv_us = (vctrl_last - vctrl_first)/(t_last - t_first)*1e-3
  echo "drift_mv_us = $&drift_mv_us"
end

* measure clamp settling to 5 mV of v_low
if v(clamp_value)[0] > 0.5
  let clamp_error = abs(v(vctrl) - v(vlow_ideal))
  meas tran clamp_settled when clamp_error=5m fall=last
  let clamp_ns = (clamp_settled - v(tclamp_value)[0])*1e9
  echo "clamp_ns = $&clamp_ns"
end

wrdata pfd_pump.data v(up) v(dn) i(vc_source)
.endc
.end
