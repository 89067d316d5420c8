ring bias operating points
.include header.spice
.include cells.spice
.include stdcells.spice
.include params.spice

* supplies and bias cell, enabled through a kit buffer
vsupply vdd 0 {vdd}
vground vss 0 0
xbufbias vdd vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias vdd vss bias_en ibias v_low bias

* the ring's control stage on its own, swept over the control voltage
vcontrol vctrl 0 0.5
xcontrol vdd vss vctrl v_low vp vn ring_vtoi

.control
set num_threads=1
dc vcontrol 0.3 1.4 0.05
set wr_singlescale
set wr_vecnames
wrdata ring_bias.data v(ibias) v(xbias.pg) v(xbias.ng) v(xbias.rs) v(xbias.st) v(v_low) v(vp) v(vn) v(xcontrol.source) v(xcontrol.copy) v(xcontrol.copy_source)
.endc
.end
