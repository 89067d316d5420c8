bias start-up, load and v_low clamp testbench
.include header.spice
.include cells.spice
.include stdcells.spice
.param vstart=1.2 t_clamp=1.5u
.include params.spice

* supplies
vsupply vdd_bias 0 {vdd}
vlogic vdd 0 {vdd}
vloads vdd_loads 0 {vdd}
vsense vdd_sense 0 {vdd/2}

* bias_en through the kit buffer
venable enable_source 0 pwl(0 0 100n 0 100.1n {vdd})
renable enable_source enable_in 100
xenable enable_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2

* block
xbias vdd_bias 0 bias_en ibias v_low bias

* twenty unit gates on ibias
xload ibias_drain ibias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=20 m=20
vloadsense vdd_loads ibias_drain 0

* measured unit mirror
xmirror mirror_drain ibias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=1 m=1
vmirror vdd_sense mirror_drain 0

* clamp switch into 2 pF
vclamp clamp_source 0 pwl(0 0 {t_clamp} 0 {t_clamp+100p} {vdd})
rclamp clamp_source clamp_in 100
xclamp clamp_in 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2
xswitch v_low clamp cint 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
xcint cint 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
.ic v(cint)={vstart}

* Damp trapezoidal ringing with xmu below 0.5, because the mirror's drain sits on a source and
* its current would otherwise alternate between steps until the next breakpoint.
.option method=trap xmu=0.4
.control
set num_threads=1
tran 0.1n 2u 0 0.5n

* supply current while disabled
meas tran ioff avg i(vsupply) from=20n to=90n
let off = -ioff * 1e9
echo "off_na = $&off"

* start-up time until the mirror current stays within 2 percent
meas tran ifinal avg i(vmirror) from=1.3u to=1.45u
meas tran tenable when v(bias_en)=0.9 rise=1
let error = abs(i(vmirror) / ifinal - 1)
let outside = time * (error gt 0.02)
let startup = (vecmax(outside) - tenable) * 1e9
echo "startup_ns = $&startup"
let current = ifinal * 1e6
echo "ibias_ua = $&current"

* clamp settling to 5 mV
meas tran vfinal avg v(cint) from=1.95u to=2u
let upper = vfinal + 5m
meas tran tclose when v(clamp)=0.9 rise=1
meas tran tsettle when v(cint)=$&upper fall=last
let settle = (tsettle - tclose) * 1e9
echo "clamp_ns = $&settle"

* figures at the end of the run
meas tran vlow find v(v_low) at=2u
meas tran isupply avg i(vsupply) from=1.9u to=2u
meas tran vsupply find v(vdd_bias) at=2u
let power = -isupply * vsupply * 1e3
echo "v_low = $&vlow"
echo "power_mw = $&power"

set wr_singlescale
set wr_vecnames
wrdata bias.data v(bias_en) v(ibias) v(v_low) v(cint) i(vmirror) i(vsupply)
.endc
.end
