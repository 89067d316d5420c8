* bromdll settling run start point
.include header.spice
.include cells.spice
.include stdcells.spice

.param vpre=0.6 band=4 code=16
.include params.spice

.param bit(code, index)={vdd*(floor(code/pwr(2, index)) - 2*floor(code/pwr(2, index + 1)))}

* levels of the bias step: bias on, pump held, clamp off, band and the idle trim code
vsupply vdda 0 {vdd}
vbias_en bias_en 0 {vdd}
vpump_on pump_on 0 0
vclamp clamp 0 0
vband2 band2 0 {bit(band, 2)}
vband1 band1 0 {bit(band, 1)}
vband0 band0 0 {bit(band, 0)}
vtrim4 trim4 0 {bit(code, 4)}
vtrim3 trim3 0 {bit(code, 3)}
vtrim2 trim2 0 {bit(code, 2)}
vtrim1 trim1 0 {bit(code, 1)}
vtrim0 trim0 0 {bit(code, 0)}
vcontrol vctrl 0 {vpre}

* bias, the ring's control stage and the pump, under the settling deck's instance names
xbias vdda 0 bias_en ibias v_low bias
xvtoi vdda 0 vctrl v_low vp vn ring_vtoi
xpump vdda 0 0 0 pump_on band2 band1 band0 trim4 trim3 trim2 trim1 trim0 ibias clamp v_low vctrl pump

.control
set num_threads=1
op
print all > settle_start.txt
.endc
.end
