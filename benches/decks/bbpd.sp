bang-bang sampler testbench
.include header.spice
.include cells.spice
.include stdcells.spice
.param dt=0 period={1/85meg} width=500p edge=100p high=600p ref_load=5f fb_load=12f fb_advance=60p
.include params.spice

* Cycles 1 and 3 force bb high and low, and cycles 2 and 4 sample at dt, so each sampling cycle
* starts from the opposite decision. The fb source is advanced by fb_advance because its weaker driver and
* heavier load delay it by about that much at typical. Use dt_ps, measured at the block pins.
.param t1=2n t2={t1+period} t3={t1+2*period} t4={t1+3*period}

* supplies
vsupply vdd_block 0 {vdd}
vlogic vdd 0 {vdd}

* ref through a kit inverter, loaded like ref_g in the ring
vref ref_source 0 pulse({vdd} 0 {t1} {edge} {edge} {width-edge} {period})
xref_driver ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
cref ref 0 {ref_load}

* fb through a kit inverter, loaded like the ring node n5
vfb fb_source 0 pwl(0 {vdd}
+ {t1-300p} {vdd} {t1-300p+edge} 0 {t1+300p} 0 {t1+300p+edge} {vdd}
+ {t2+dt-fb_advance} {vdd} {t2+dt-fb_advance+edge} 0 {t2+dt-fb_advance+high} 0 {t2+dt-fb_advance+high+edge} {vdd}
+ {t4+dt-fb_advance} {vdd} {t4+dt-fb_advance+edge} 0 {t4+dt-fb_advance+high} 0 {t4+dt-fb_advance+high+edge} {vdd})
xfb_driver fb_source 0 0 vdd vdd fb sky130_fd_sc_hd__inv_1
cfb fb 0 {fb_load}

* block
xbbpd vdd_block 0 ref fb bb bbpd

* synchroniser flop as the load on bb
xsync 0 bb 0 0 vdd vdd sync_q sky130_fd_sc_hd__dfxtp_1

.option method=trap
.control
set num_threads=1
tran 1p 42n 0 2p

* decisions after cycles 2 and 4
meas tran vhigh find v(vdd_block) at=1n
meas tran bb2 find v(bb) at=24.5n
meas tran bb4 find v(bb) at=41.5n
let first = bb2 gt (vhigh / 2)
let bb_value = bb4 gt (vhigh / 2)
echo "bb_first = $&first"
echo "bb_final = $&bb_value"

* delay at the block pins in cycle 4
let half = vhigh / 2
meas tran tref when v(ref)=$&half rise=4
meas tran tfb when v(fb)=$&half rise=3
let delay = (tfb - tref) * 1e12
echo "dt_ps = $&delay"

* edge rates at the pins, 20 to 80 percent
let low = vhigh * 0.2
let high = vhigh * 0.8
meas tran tref_low when v(ref)=$&low rise=4
meas tran tref_high when v(ref)=$&high rise=4
meas tran tfb_low when v(fb)=$&low rise=3
meas tran tfb_high when v(fb)=$&high rise=3
let ref_rise = (tref_high - tref_low) * 1e12
let fb_rise = (tfb_high - tfb_low) * 1e12
echo "ref_rise_ps = $&ref_rise"
echo "fb_rise_ps = $&fb_rise"

* Measure ref to bb in the sampling cycle where bb toggles, and print -1 when neither does.
meas tran tref2 when v(ref)=$&half rise=2
let resolve = -1
if first = 0
  meas tran tbb2 when v(bb)=$&half fall=1 td=$&tref2
  let resolve = (tbb2 - tref2) * 1e12
end
if bb_value = 1
  meas tran tbb4 when v(bb)=$&half rise=1 td=$&tref
  let resolve = (tbb4 - tref) * 1e12
end
echo "resolve_ps = $&resolve"

* supply power
meas tran isupply avg i(vsupply) from=2n to=40n
let power = -isupply * vhigh * 1e6
echo "power_uw = $&power"

set wr_singlescale
set wr_vecnames
wrdata bbpd.data v(ref) v(fb) v(bb)
.endc
.end
