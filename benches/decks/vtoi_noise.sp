starve bias noise referred to the control voltage
.include header.spice
.include cells.spice
.include stdcells.spice
.param vctrl=0.8 fstart=1e3 fstop=1e9
.include params.spice
.csparam vctrl={vctrl}
.csparam fstart={fstart}
.csparam fstop={fstop}

* supplies and bias cell, enabled through a kit buffer
vsupply vdd 0 {vdd}
vground vss 0 0
xbufbias vdd vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias vdd vss bias_en ibias v_low bias
cvlow v_low vss 10f

* control stage at the lock point, loaded by the starve gates of the ring
vcontrol vctrl 0 dc {vctrl} ac 1
xcontrol vdd vss vctrl v_low vp vn ring_vtoi
xload1 vdd vss vp vn vss load1 ring_inv
xload2 vdd vss vp vn vss load2 ring_inv
xload3 vdd vss vp vn vss load3 ring_inv
xload4 vdd vss vp vn vss load4 ring_inv
xload5 vdd vss vp vn vss load5 ring_inv
xload6 vdd vss vp vn vss load6 ring_inv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "gm_p = $&@m.xcontrol.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]"
echo "id_p = $&@m.xcontrol.xm3.msky130_fd_pr__pfet_01v8_lvt[id]"
echo "gm_n = $&@m.xcontrol.xm5.msky130_fd_pr__nfet_01v8[gm]"
echo "id_n = $&@m.xcontrol.xm5.msky130_fd_pr__nfet_01v8[id]"
let low = vctrl - 0.01
let high = vctrl + 0.01
dc vcontrol $&low $&high 0.01
let slope_p = (v(vp)[2] - v(vp)[0]) / 0.02
let slope_n = (v(vn)[2] - v(vn)[0]) / 0.02
echo "slope_p = $&slope_p"
echo "slope_n = $&slope_n"
noise v(vp) vcontrol dec 10 $&fstart $&fstop
setplot previous
wrdata vtoi_p.data onoise_spectrum
noise v(vn) vcontrol dec 10 $&fstart $&fstop
setplot previous
wrdata vtoi_n.data onoise_spectrum
noise v(vp,vn) vcontrol dec 10 $&fstart $&fstop
setplot previous
wrdata vtoi_pn.data onoise_spectrum
.endc
.end
