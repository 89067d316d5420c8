* output buffer testbench
.include header.spice
.include cells.spice
.include stdcells.spice

* defaults, overridden by params.spice
.param fclk=760e6
.param cycles=24
.param in_res=2k
.param load=200f
.include params.spice

.param edge=80p
.param in_skew=26p
.csparam fclk={fclk}
.csparam cycles={cycles}
.csparam vdd={vdd}

* supplies
vbuffer vbuffer 0 {vdd}
vbench vbench 0 {vdd}

* ring-like clock on in, widened to a 50% duty cycle at in
vclock clock_source 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fclk-edge-in_skew} {1/fclk})
rclock clock_source clock_in 50
xclock clock_in 0 0 vbench vbench in_drive sky130_fd_sc_hd__inv_1
rin in_drive in {in_res}

* buffer and its serializer load
xoutbuf vbuffer 0 in clk_out outbuf
cload clk_out 0 {load}

.option method=trap

.control
set num_threads=1
let period = 1/fclk
let half = vdd/2
let tstop = cycles*period
let tmax = period/200
tran $&tmax $&tstop 0 $&tmax

* waveforms
set wr_singlescale
set wr_vecnames
wrdata outbuf.data v(in) v(clk_out)

* sample pairs
let points = length(time)
let t1 = time[1,points-1]
let t0 = time[0,points-2]
let step = t1 - t0

* input edges at half supply, over the last half of the run
let v1 = v(in)[1,points-1]
let v0 = v(in)[0,points-2]
let rising = (v0 le half)*(v1 gt half)
let falling = (v0 gt half)*(v1 le half)
let cross = t0 + (half - v0)/(v1 - v0 + (1 - rising - falling))*step
let stop = vecmax(rising*cross)
let late = rising*(cross gt stop - (floor(cycles/2) + 0.5)*period)
let start = vecmin(late*cross + (1 - late)*tstop)
let whole = floor((stop - start)/period + 0.5)
let inside = (cross ge start)*(cross lt stop)
let high_time = mean(falling*inside*cross)*length(cross) - mean(rising*inside*cross)*length(cross)
let in_duty_pct = 100*high_time/(stop - start + 1e-30)
let in_rise = stop
let in_fall = vecmax(falling*cross)

* output edges at half supply, over the same cycles one delay later
let v1 = v(clk_out)[1,points-1]
let v0 = v(clk_out)[0,points-2]
let rising = (v0 le half)*(v1 gt half)
let falling = (v0 gt half)*(v1 le half)
let cross = t0 + (half - v0)/(v1 - v0 + (1 - rising - falling))*step
let out_rise = vecmax(rising*cross)
let out_fall = vecmax(falling*cross)
let delay_rise_ps = 1e12*(out_rise - in_rise)
let delay_fall_ps = 1e12*(out_fall - in_fall)
let start = out_rise - whole*period - period/2
let inside = (cross gt start)*(cross le out_rise)
let first = vecmin(rising*inside*cross + (1 - rising*inside)*tstop)
let inside = (cross ge first)*(cross lt out_rise)
let high_time = mean(falling*inside*cross)*length(cross) - mean(rising*inside*cross)*length(cross)
let duty_pct = 100*high_time/(out_rise - first + 1e-30)
let duty_shift_pct = duty_pct - in_duty_pct
print in_duty_pct duty_pct duty_shift_pct delay_rise_ps delay_fall_ps

* output edge times, 10 to 90 percent, on the last whole edges
let low = 0.1*vdd
let high = 0.9*vdd
let up_low = (v0 le low)*(v1 gt low)
let up_high = (v0 le high)*(v1 gt high)
let down_high = (v0 ge high)*(v1 lt high)
let down_low = (v0 ge low)*(v1 lt low)
let rise_high = vecmax(up_high*(t0 + (high - v0)/(v1 - v0 + (1 - up_high))*step))
let up_low_time = t0 + (low - v0)/(v1 - v0 + (1 - up_low))*step
let rise_low = vecmax(up_low*(up_low_time lt rise_high)*up_low_time)
let fall_low = vecmax(down_low*(t0 + (low - v0)/(v1 - v0 - (1 - down_low))*step))
let down_high_time = t0 + (high - v0)/(v1 - v0 - (1 - down_high))*step
let fall_high = vecmax(down_high*(down_high_time lt fall_low)*down_high_time)
let rise_ps = 1e12*(rise_high - rise_low)
let fall_ps = 1e12*(fall_low - fall_high)
print rise_ps fall_ps

* supply power over the same cycles
let draw = -i(vbuffer)[1,points-1]
let during = (t1 gt first)*(t1 le out_rise)
let power_mw = 1e3*vdd*mean(draw*during*step)/(mean(during*step) + 1e-30)
print power_mw
.endc
.end
