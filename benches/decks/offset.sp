offset trim search under mismatch
.include header.spice
.include cells.spice
.include stdcells.spice

* defaults, overridden by params.spice from the bench
.param band=4 vring=0.61 fref=85e6 tmax=30p start=25n frames=16
.param guess=0 spread=15p lsb=4p lead=630p ratio=0.5 slope=-3e7 close=1.5p tries=3
.param low=-40p margin=25p after=2.5n
.include params.spice
.param bit(code, index)={vdd*(floor(code/pwr(2, index)) - 2*floor(code/pwr(2, index + 1)))}

* supplies and bias cell, enabled through a kit buffer
vsupply vdd 0 {vdd}
vground vss 0 0
xbias_en vdd vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias vdd vss bias_en ibias v_low bias

* The ring's control level is held on its own capacitor, apart from the pump, so that the
* reference can be placed frame by frame while the pump's charge lands on C_int alone.
vcontrol control 0 {vring}
rcontrol control vring 1k
xcontrol_hold vring vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

* reference behind 50 ohm, rewritten by the control section for every frame
vreference ref_source 0 pwl(0 0 1u 0)
rreference ref_source ref_in 50

* band, trim and enables through the logic's kit buffers
vband2 band2_level 0 {bit(band, 2)}
vband1 band1_level 0 {bit(band, 1)}
vband0 band0_level 0 {bit(band, 0)}
vtrim4 trim4_level 0 {vdd}
vtrim3 trim3_level 0 0
vtrim2 trim2_level 0 0
vtrim1 trim1_level 0 0
vtrim0 trim0_level 0 0
xband2 band2_level vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xband1 band1_level vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xband0 band0_level vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xtrim4 trim4_level vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim3 trim3_level vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim2 trim2_level vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim1 trim1_level vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim0 trim0_level vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xinj_en vdd vss vss vdd vdd inj_en sky130_fd_sc_hd__buf_2
xpump_on vdd vss vss vdd vdd pump_on sky130_fd_sc_hd__buf_2
xclamp vss vss vss vdd vdd clamp sky130_fd_sc_hd__buf_2

* ring, select counter and output buffer
xring vdd vss vring v_low ref_in count8 inj_en band2 band1 band0 fb ref_g fb_g late early late_first inj own samp ring
xseldiv vdd vss fb inj_en count8 div8 seldiv
xdiv4 vdd vss div8 div32 div4
xoutbuf vdd vss fb clk_out outbuf
cclk clk_out vss 200f

* detector, pump with C_int, and sampler, as in the macro
xpfd vdd vss ref_g fb_g vss pump_on up dn pfd
xpump vdd vss up dn pump_on band2 band1 band0 trim4 trim3 trim2 trim1 trim0 ibias clamp v_low vctrl pump
xbbpd vdd vss inj own samp bb bbpd

* the logic's input cells
xbb_load bb vss vss vdd vdd bb_logic sky130_fd_sc_hd__buf_2
xearly_load early vss vss vdd vdd early_logic sky130_fd_sc_hd__buf_2
xlate_load late_first vss vss vdd vdd late_first_logic sky130_fd_sc_hd__buf_2

* start from the operating point of the bias, control stage and pump, with the ring off balance
.include start.spice
.ic v(vctrl)={vring} v(vring)={vring}

.option method=trap
.csparam period={1/fref}
.csparam supply={vdd}
.csparam tmax={tmax}
.csparam start={start}
.csparam frames={frames}
.csparam guess={guess}
.csparam spread={spread}
.csparam lsb={lsb}
.csparam lead={lead}
.csparam ratio={ratio}
.csparam slope={slope}
.csparam close={close}
.csparam tries={tries}
.csparam low={low}
.csparam margin={margin}
.csparam after={after}

.control
set num_threads=1
let half = supply/2
let width = period/2

* run the ring free until the select counter has opened a few windows
stop when time > $&start
tran $&tmax 2u 0 $&tmax
meas tran fb_last when v(fb_g)=$&half rise=last
let earlier = fb_last - 1.5*period
meas tran fb_before when v(fb_g)=$&half rise=1 td=$&earlier
meas tran late_last when v(ref_g)=$&half rise=last
let free = fb_last - fb_before
let timeout = late_last - fb_last
if timeout lt 0
  let timeout = timeout + free
end
let ref_last = fb_last + timeout
let span = free - timeout
let high = timeout - margin
echo startup: frame $&free timeout $&timeout

* search state
let code = 16
let trial = 16
let decided = 0
let bit = 16
let below = -1
let above = 1
let zero = 0*vector(32)
let known = 0*vector(32)
let phase = 0
let target = guess
let count = 0
let final = -1
let done = 0
let last_code = -1
let last_delay = 0
let last_charge = 0
let last_lead = 0
let last_clean = 0

while count lt frames
  * place the reference ahead of the predicted discarded edge
  let rise = ref_last + span - lead
  let up_from = rise - 50p
  let up_to = rise + 50p
  let down_from = rise + width
  let down_to = down_from + 100p
  let drift_at = rise - 3.5n
  let quiet = rise - 1n
  let stop_at = rise + after
  delete all
  stop when time > $&drift_at
  resume
  meas tran vd find v(vctrl) at=$&drift_at
  delete all
  stop when time > $&quiet
  resume
  alter @vreference[pwl] = [ 0 0 $&up_from 0 $&up_to $&supply $&down_from $&supply $&down_to 0 ]
  meas tran vq find v(vctrl) at=$&quiet
  delete all
  stop when time > $&stop_at
  resume

  * edges, the frame's charge at the reference period, decision and flags
  meas tran rg when v(ref_g)=$&half rise=last
  meas tran fg when v(fb_g)=$&half rise=last
  meas tran va find v(vctrl) at=$&stop_at
  meas tran bbv find v(bb) at=$&stop_at
  meas tran ev find v(early) at=$&stop_at
  meas tran lv find v(late_first) at=$&stop_at
  let delay = rg - fg
  let rate = (vq - vd)/(quiet - drift_at)
  let charge = va - vq + rate*(period - (stop_at - quiet))
  let placed = fg - rise
  let vote_bb = bbv gt half
  let flag_early = ev gt half
  let flag_late = lv gt half
  let fresh = (rg gt quiet) * (fg gt quiet)
  let clean = (flag_early eq 0) * (flag_late eq 0) * fresh
  if fresh gt 0
    let span = fg - ref_last
    let ref_last = rg
  else
    let ref_last = ref_last + span
  end
  let frame_code = code
  echo frame $&count code $&code target $&target delay $&delay charge $&charge bb $&vote_bb early $&flag_early late_first $&flag_late clean $&clean lead $&placed
  let count = count + 1

  * the reference's reach and the pump's slope from the last two clean frames
  if clean gt 0
    if last_clean gt 0
      if abs(placed - last_lead) gt 8p
        let ratio = (last_delay - delay)/(placed - last_lead)
        let ratio = max(0.25, min(1, ratio))
      end
      if frame_code eq last_code
        if abs(delay - last_delay) gt 5p
          let measured = (charge - last_charge)/(delay - last_delay)
          let slope = min(slope/3, max(3*slope, measured))
        end
      end
    end
  end

  * the first injection only places the next, then code 16 on both sides of the guess
  if phase lt 3
    if clean gt 0
      let phase = phase + 1
    end
    if phase eq 1
      let target = guess - spread
    end
    if phase eq 2
      let target = guess + spread
    end
  end
  if phase eq 3
    if clean eq 0
      echo search stopped: frame $&count at code $&code raised a flag
      let done = 2
      break
    end
    let here = delay - charge/slope
    let zero[frame_code] = here
    let known[frame_code] = known[frame_code] + 1
    if frame_code ne 16
      if known[16] gt 0
        let lsb = (zero[16] - here)/(frame_code - 16)
      end
    end
  end

  * bracket of the sampler's flip from every clean frame
  if clean gt 0
    if vote_bb gt 0
      if delay gt below
        let below = delay
      end
    else
      if delay lt above
        let above = delay
      end
    end
  end
  let near = 0
  if phase eq 3
    let near = abs(delay - zero[frame_code]) lt close
  end

  if phase eq 3
    * trials that the frames so far decide
    let deciding = 1
    while deciding gt 0
      let deciding = 0
      if final lt 0
        if known[trial] gt 0
          let z = zero[trial]
          let vote = -1
          if z le below
            let vote = 1
          end
          if z ge above
            let vote = 0
          end
          if frame_code eq trial
            if near gt 0
              let vote = vote_bb
            end
            if known[trial] ge tries
              let vote = vote_bb
            end
          end
          if vote lt 0
            if z gt high
              let vote = 2
            end
            if z lt low
              let vote = 3
            end
          end
          if vote ge 0
            echo trial $&trial zero $&z vote $&vote
            if vote ne 1
              let decided = trial
            end
            let bit = bit/2
            if bit lt 1
              let final = decided
              echo final $&final
            else
              let trial = decided + bit
            end
            let deciding = 1
          end
        end
      end
    end

    * stop once a frame sits at the final code's zero-charge delay
    if final ge 0
      if frame_code eq final
        if near gt 0
          let done = 1
          echo settled at code $&final
          break
        end
      end
    end

    * next code, at its known or predicted zero-charge delay, inside the window
    let code = trial
    if final ge 0
      let code = final
    end
    if known[code] gt 0
      let target = zero[code]
    else
      let target = zero[16] - (code - 16)*lsb
    end
    let target = max(low, min(high, target))
    let level4 = supply*floor(code/16)
    let level3 = supply*(floor(code/8) - 2*floor(code/16))
    let level2 = supply*(floor(code/4) - 2*floor(code/8))
    let level1 = supply*(floor(code/2) - 2*floor(code/4))
    let level0 = supply*(code - 2*floor(code/2))
    alter vtrim4 $&level4
    alter vtrim3 $&level3
    alter vtrim2 $&level2
    alter vtrim1 $&level1
    alter vtrim0 $&level0
  end

  * Move the next reference by at most 60 ps, because the reach flattens towards the timeout.
  if clean gt 0
    let lead = placed + max(-60p, min(60p, (delay - target)/ratio))
    let last_delay = delay
    let last_charge = charge
    let last_lead = placed
  else
    if flag_late gt 0
      let lead = lead + 40p
    end
    if flag_early gt 0
      let lead = lead - 40p
    end
  end
  let last_code = frame_code
  let last_clean = clean
end
echo search end: frames $&count done $&done final $&final
rusage all

set wr_singlescale
set wr_vecnames
wrdata offset.data v(ref_in) v(fb) v(ref_g) v(fb_g) v(inj) v(own) v(samp) v(bb) v(vctrl) v(clk_out) v(early) v(late_first)
.endc
.end
