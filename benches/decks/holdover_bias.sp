* bromdll holdover start point
.include header.spice
.include cells.spice
.include stdcells.spice

.param vpre=0.8 band=0 code=16
.include params.spice

.param bit(code, index)={vdd*(floor(code/pwr(2, index)) - 2*floor(code/pwr(2, index + 1)))}

* bias, the ring's control stage and the pump, under the macro's instance names
.subckt holdover_ring vdd vss vctrl v_low
xbias vdd vss vctrl v_low vp vn ring_vtoi
.ends

.subckt holdover_part vdd vss bias_en band2 band1 band0 trim4 trim3 trim2 trim1 trim0 pump_on clamp vctrl
xbias vdd vss bias_en ibias v_low bias
xring vdd vss vctrl v_low holdover_ring
xpump vdd vss vss vss pump_on band2 band1 band0 trim4 trim3 trim2 trim1 trim0 ibias clamp v_low vctrl pump
.ends

* levels of the locked state: bias on, pump on and idle, band and trim code
vsupply vdd 0 {vdd}
von on 0 {vdd}
vband2 band2 0 {bit(band, 2)}
vband1 band1 0 {bit(band, 1)}
vband0 band0 0 {bit(band, 0)}
vtrim4 trim4 0 {bit(code, 4)}
vtrim3 trim3 0 {bit(code, 3)}
vtrim2 trim2 0 {bit(code, 2)}
vtrim1 trim1 0 {bit(code, 1)}
vtrim0 trim0 0 {bit(code, 0)}
vcontrol vctrl 0 {vpre}
xdut vdd 0 on band2 band1 band0 trim4 trim3 trim2 trim1 trim0 on 0 vctrl holdover_part

.control
set num_threads=1
op
print all > holdover_bias.txt
.endc
.end
