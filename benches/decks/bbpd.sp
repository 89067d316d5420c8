bang-bang sampler testbench
.include header.spice
.include cells.spice
.include stdcells.spice
* The window source leads by samp_delay, about the buf_2 delay less the inv_1 delay, so that
* lead and lag hold at the block pins.
.param fref=85e6 edge=100p stray=5p lead=1.5 lag=3 samp_delay=70p start=2n
.include params.spice
.param cycle={1/(8*fref)} stage={cycle/10}

* supplies
vsupply vdd_block 0 {vdd}
vlogic vdd 0 {vdd}

* Stage 1's node and the replica's node as the ring's buffers see them. Both fall at the
* compared edge, so inj and own rise there. The control section writes the edges.
vnode node 0 pwl(0 {vdd} 1n {vdd})
vreplica replica 0 pwl(0 {vdd} 1n {vdd})
xinj_buffer node 0 0 vdd vdd inj_drive sky130_fd_sc_hd__inv_1
xown_buffer replica 0 0 vdd vdd own_drive sky130_fd_sc_hd__inv_1

* zero-volt probes for the input charge
vinj_probe inj_drive inj 0
vown_probe own_drive own 0

* window through the kit buffer that the ring's window reaches the sampler with
vwindow window 0 pwl(0 0 1n 0)
xsamp_buffer window 0 0 vdd vdd samp sky130_fd_sc_hd__buf_2

* block
xbbpd vdd_block 0 inj own samp bb bbpd

* the logic's bridge buffer on bb
xbb_load bb 0 0 vdd vdd bb_logic sky130_fd_sc_hd__buf_2

.csparam cycle={cycle}
.csparam stage={stage}
.csparam edge={edge}
.csparam stray={stray}
.csparam lead={lead}
.csparam lag={lag}
.csparam samp_delay={samp_delay}
.csparam start={start}
.csparam supply={vdd}
.option method=trap
.control
set num_threads=1

* Sweep inj minus own up and back down, so each flip is seen from both held decisions,
* then alternate the sign at 0.1 ps so that every one of those frames must move bb.
* The first frame presets bb and is not part of either sweep.
compose magnitudes values 0.05 0.1 0.25 0.5 0.75 1 1.5 2 3 4 6 8 12 16 20
let half = length(magnitudes)
let count = 2 * half + 1
let up = vector(count) * 0
let k = 0
while k < half
  let up[half - 1 - k] = -magnitudes[k]
  let up[half + 1 + k] = magnitudes[k]
  let k = k + 1
end
let tail = 4
let offsets = vector(2 * count + 1 + tail)
let offsets[0] = up[0]
let k = 0
while k < count
  let offsets[k + 1] = up[k]
  let offsets[2 * count - k] = up[k]
  let k = k + 1
end
let k = 0
while k < tail
  let offsets[2 * count + 1 + k] = 0.1 - 0.2 * (k - 2 * floor(k / 2))
  let k = k + 1
end
let offsets = offsets * 1e-12
let frames = length(offsets)

* ramp of a linear edge whose 10 to 90 percent time is edge
let ramp = edge / 0.8

* Write both nodes, one falling and one rising edge a ring cycle, eight cycles a frame. The
* seven cycles outside the window get a stray offset against the window's decision.
let points = 8 * frames * 4 * 2 + 2
let node_points = vector(points)
let replica_points = vector(points)
let node_points[1] = supply
let replica_points[1] = supply
let index = 2
let f = 0
while f < frames
  let window_offset = offsets[f]
  let outside = stray
  if window_offset >= 0
    let outside = -stray
  end
  let c = 0
  while c < 8
    let compared = start + (8 * f + c) * cycle
    let shift = outside
    if c = 0
      let shift = window_offset
    end
    let node_points[index] = compared + shift
    let node_points[index + 1] = supply
    let node_points[index + 2] = compared + shift + ramp
    let node_points[index + 3] = 0
    let node_points[index + 4] = compared + shift + cycle / 2
    let node_points[index + 5] = 0
    let node_points[index + 6] = compared + shift + cycle / 2 + ramp
    let node_points[index + 7] = supply
    let replica_points[index] = compared
    let replica_points[index + 1] = supply
    let replica_points[index + 2] = compared + ramp
    let replica_points[index + 3] = 0
    let replica_points[index + 4] = compared + cycle / 2
    let replica_points[index + 5] = 0
    let replica_points[index + 6] = compared + cycle / 2 + ramp
    let replica_points[index + 7] = supply
    let index = index + 8
    let c = c + 1
  end
  let f = f + 1
end
alter @vnode[pwl] = node_points
alter @vreplica[pwl] = replica_points

* open the window lead stages before the compared edge and close it lag stages after
let window_points = vector(8 * frames + 2)
let f = 0
while f < frames
  let compared = start + 8 * f * cycle + ramp / 2
  let window_points[8 * f + 2] = compared - lead * stage - samp_delay
  let window_points[8 * f + 3] = 0
  let window_points[8 * f + 4] = compared - lead * stage - samp_delay + 50p
  let window_points[8 * f + 5] = supply
  let window_points[8 * f + 6] = compared + lag * stage - samp_delay
  let window_points[8 * f + 7] = supply
  let window_points[8 * f + 8] = compared + lag * stage - samp_delay + 50p
  let window_points[8 * f + 9] = 0
  let f = f + 1
end
alter @vwindow[pwl] = window_points
echo "bbpd_frames = $&frames"

* Step at most a hundredth of a ring cycle, because at a fiftieth the edge times at the
* pins move by up to 0.9 ps where the two edges fall in different steps.
let stop = start + 8 * frames * cycle
let largest = cycle / 100
tran 1p $&stop 0 $&largest

set wr_singlescale
set wr_vecnames
wrdata bbpd.data v(inj) v(own) v(samp) v(bb) i(vinj_probe) i(vown_probe) i(vsupply)
.endc
.end
