* select counter and divide-by-4 testbench
.include header.spice
.include cells.spice
.include stdcells.spice

* defaults, overridden by params.spice
* state and state4 are the power-up counter states (bit i is qi). inj_flip is the fb cycle at which inj_en changes level (0 for never).
.param fclk=680e6
.param cycles=112
.param inj=1
.param inj_flip=0
.param state=0
.param state4=0
.param fb_res=2k
.param fb_load=8f
.include params.spice

* state bits for the start-up case
.param b0={state-2*floor(state/2)}
.param b1={floor(state/2)-2*floor(state/4)}
.param b2={floor(state/4)-2*floor(state/8)}
.param b3={floor(state/8)-2*floor(state/16)}
.param c0={state4-2*floor(state4/2)}
.param c1={floor(state4/2)-2*floor(state4/4)}
.param edge=80p
.param flip_at={inj_flip>0 ? inj_flip/fclk : 2*cycles/fclk}
.csparam fclk={fclk}
.csparam cycles={cycles}
.csparam vdd={vdd}

* supplies
vdiv vdiv 0 {vdd}
vbench vbench 0 {vdd}

* ring-like clock on fb
vclock clock_source 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
rclock clock_source clock_in 50
xclock clock_in 0 0 vbench vbench fb_drive sky130_fd_sc_hd__inv_2
rfb fb_drive fb {fb_res}
cfb fb 0 {fb_load}

* inj_en from the logic
vinject inject_source 0 pwl(0 {inj*vdd} {flip_at} {inj*vdd} {flip_at+100p} {(1-inj)*vdd})
rinject inject_source inject_in 50
xinject inject_in 0 0 vbench vbench inj_en sky130_fd_sc_hd__buf_2

* blocks under test
xseldiv vdiv 0 fb inj_en count8 div8 seldiv
xdiv4 vdiv 0 div8 div32 div4

* next stages: window gate, loss-of-reference flop, frequency counter flop
xwindow count8 n3_stand_in 0 0 vbench vbench window_stand_in sky130_fd_sc_hd__nand2_1
vn3 n3_stand_in 0 0
xlor div8 0 0 0 vbench vbench lor_q sky130_fd_sc_hd__dfxtp_1
xcounter div32 0 0 0 vbench vbench counter_q sky130_fd_sc_hd__dfxtp_1

* start-up state (fb starts high, so the output latches hold it)
.ic v(xseldiv.q0)={vdd*b0} v(xseldiv.xbit0.m)={vdd*(1-b0)}
.ic v(xseldiv.q1)={vdd*b1} v(xseldiv.xbit1.m)={vdd*(1-b1)}
.ic v(xseldiv.q2)={vdd*b2} v(xseldiv.xbit2.m)={vdd*(1-b2)}
.ic v(xseldiv.q3)={vdd*b3} v(xseldiv.xbit3.m)={vdd*(1-b3)}
.ic v(xdiv4.q0)={vdd*c0} v(xdiv4.xbit0.m)={vdd*(1-c0)}
.ic v(xdiv4.q1)={vdd*c1} v(xdiv4.xbit1.m)={vdd*(1-c1)}

.option method=trap

.control
set num_threads=1
let period = 1/fclk
let half = vdd/2
let tstop = cycles*period
let tmax = period/100
tran $&tmax $&tstop 0 $&tmax

* waveforms
set wr_singlescale
set wr_vecnames
wrdata dividers.data v(fb) v(count8) v(div8) v(div32)

* sample pairs for crossings
let points = length(time)
let t1 = time[1,points-1]
let t0 = time[0,points-2]
let settled = t1 gt 16*period

* fb falling edge used as the phase origin
let v1 = v(fb)[1,points-1]
let v0 = v(fb)[0,points-2]
let falling = (v0 gt half)*(v1 le half)
let cross = t0 + (half - v0)/(v1 - v0 - (1 - falling))*(t1 - t0)
let fb_origin = vecmin(falling*cross + (1 - falling)*tstop)

* div8 period and duty from its last two rising edges
let v1 = v(div8)[1,points-1]
let v0 = v(div8)[0,points-2]
let rising = (v0 le half)*(v1 gt half)
let cross = t0 + (half - v0)/(v1 - v0 + (1 - rising))*(t1 - t0)
let last_rise = vecmax(rising*cross)
let prior_rise = vecmax(rising*cross*(cross lt last_rise - period))
let div8_ratio = (last_rise - prior_rise)/period
let falling = (v0 gt half)*(v1 le half)*(t1 gt prior_rise)*(t1 le last_rise)
let cross = t0 + (half - v0)/(v1 - v0 - (1 - falling))*(t1 - t0)
let div8_duty_pct = 100*(vecmax(falling*cross) - prior_rise)/(last_rise - prior_rise + 1e-30)
print div8_ratio div8_duty_pct

* div32 the same way
let v1 = v(div32)[1,points-1]
let v0 = v(div32)[0,points-2]
let rising = (v0 le half)*(v1 gt half)
let cross = t0 + (half - v0)/(v1 - v0 + (1 - rising))*(t1 - t0)
let last_rise = vecmax(rising*cross)
let prior_rise = vecmax(rising*cross*(cross lt last_rise - period))
let div32_ratio = (last_rise - prior_rise)/period
let falling = (v0 gt half)*(v1 le half)*(t1 gt prior_rise)*(t1 le last_rise)
let cross = t0 + (half - v0)/(v1 - v0 - (1 - falling))*(t1 - t0)
let div32_duty_pct = 100*(vecmax(falling*cross) - prior_rise)/(last_rise - prior_rise + 1e-30)
print div32_ratio div32_duty_pct

* count8 edges: delay after fb falling and cycle number
let v1 = v(count8)[1,points-1]
let v0 = v(count8)[0,points-2]
let rising = (v0 le half)*(v1 gt half)
let falling = (v0 gt half)*(v1 le half)
let moved = rising + falling
let cross = t0 + (half - v0)/(v1 - v0 + (1 - moved))*(t1 - t0)
let cycle = floor((cross - fb_origin)/period)
let delay = cross - fb_origin - period*cycle
let chosen = moved*settled
let count8_edges = mean(chosen)*length(chosen)
let count8_delay_min_ps = 1e12*vecmin(chosen*delay + (1 - chosen)*period)
let count8_delay_max_ps = 1e12*vecmax(chosen*delay)
print count8_edges count8_delay_min_ps count8_delay_max_ps

* count8 pulses and start-up
* An edge out of step with the last pulse belongs to the start-up. start_cycles counts fb falling edges up to the first good pulse.
if count8_edges > 0
  let last_fall = vecmax(falling*cross)
  let last_rise = vecmax(rising*cross*(cross lt last_fall))
  let first_rise = vecmin(rising*settled*cross + (1 - rising*settled)*tstop)
  let whole = (cross ge first_rise)*(cross le last_fall)
  let count8_pulses = mean(rising*whole)*length(whole)
  let count8_high_cycles = (mean(falling*whole*cross) - mean(rising*whole*cross))*length(whole)/((count8_pulses + 1e-30)*period)
  let rise_cycle = floor((last_rise - fb_origin)/period)
  let fall_cycle = floor((last_fall - fb_origin)/period)
  let rise_wrong = rising*((cycle - rise_cycle - 8*floor((cycle - rise_cycle)/8)) ne 0)
  let fall_wrong = falling*((cycle - fall_cycle - 8*floor((cycle - fall_cycle)/8)) ne 0)
  let wrong = rise_wrong + fall_wrong
  let last_wrong = vecmax(wrong*(cycle + 1)) - 1
  let good = rising*(1 - rise_wrong)*(cycle gt last_wrong)
  let start_cycles = vecmin(good*cycle + (1 - good)*cycles) + 1
  print count8_pulses count8_high_cycles start_cycles
end

* supply power of both blocks after start-up
let draw = -i(vdiv)[1,points-1]
let power_uw = 1e6*vdd*mean(draw*settled*(t1 - t0))/mean(settled*(t1 - t0))
print power_uw
.endc
.end
