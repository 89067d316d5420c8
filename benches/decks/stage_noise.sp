ring stage noise at bias points along the cycle
.include header.spice
.include cells.spice
.include stdcells.spice
.param vp=0.9 vn=0.6 vin=0.9 vout=0.9
.include params.spice

* supplies and the starve bias held at the ring's values
vsupply vdd 0 {vdd}
vground vss 0 0
vbiasp vp 0 {vp}
vbiasn vn 0 {vn}

* stage 3 with its input and output held at one point of the cycle
vinput in 0 dc {vin} ac 1
vhold out 0 {vout}
xstage vdd vss vp vn in out ring_inv

* The controlled source turns the held output's current into the noise output at 1 V/A. It
* adds no noise of its own.
hsense sense 0 vhold 1

* alter the bias point and run .noise at each, written by the bench
.include points.spice
.end
