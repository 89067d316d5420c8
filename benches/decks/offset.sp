offset trim against the sampler under mismatch
.include header.spice
.include cells.spice
.include stdcells.spice

* set bench defaults, params.spice overrides them
.param band=0 vc=0.85 stop=100n tstep=10p
.include params.spice
.param wire_load=1
.param bit(code, index)={vdd*(floor(code/pwr(2, index)) - 2*floor(code/pwr(2, index + 1)))}

* supplies
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vground vss 0 0

* bias cell, enabled through the kit buffer
ven_level en_level 0 {vdd}
xen_buf en_level 0 0 vdd_bench vdd_bench bias_en sky130_fd_sc_hd__buf_2
xbias vdd vss bias_en ibias v_low bias

* Reference, stage 5's input, count8 and trim levels come from stimulus.spice. The ring is
* opened at stage 5's input, so fb keeps the ring's own edge and loads.
.include stimulus.spice
rreference ref_source ref_in 50
rstage5 n4_source n4s 50

* logic levels through buf_2, as the logic drives them
vband2_level band2_level 0 {bit(band, 2)}
vband1_level band1_level 0 {bit(band, 1)}
vband0_level band0_level 0 {bit(band, 0)}
von_level on_level 0 {vdd}
vclamp_level clamp_level 0 0
xband2_buf band2_level 0 0 vdd_bench vdd_bench band2 sky130_fd_sc_hd__buf_2
xband1_buf band1_level 0 0 vdd_bench vdd_bench band1 sky130_fd_sc_hd__buf_2
xband0_buf band0_level 0 0 vdd_bench vdd_bench band0 sky130_fd_sc_hd__buf_2
xen_inj on_level 0 0 vdd_bench vdd_bench inj_en sky130_fd_sc_hd__buf_2
xon_buf on_level 0 0 vdd_bench vdd_bench pump_on sky130_fd_sc_hd__buf_2
xclamp_buf clamp_level 0 0 vdd_bench vdd_bench clamp sky130_fd_sc_hd__buf_2
xcount8_buf count8_level 0 0 vdd_bench vdd_bench count8 sky130_fd_sc_hd__buf_2
xtrim4_buf trim4_level 0 0 vdd_bench vdd_bench trim4 sky130_fd_sc_hd__buf_2
xtrim3_buf trim3_level 0 0 vdd_bench vdd_bench trim3 sky130_fd_sc_hd__buf_2
xtrim2_buf trim2_level 0 0 vdd_bench vdd_bench trim2 sky130_fd_sc_hd__buf_2
xtrim1_buf trim1_level 0 0 vdd_bench vdd_bench trim1 sky130_fd_sc_hd__buf_2
xtrim0_buf trim0_level 0 0 vdd_bench vdd_bench trim0 sky130_fd_sc_hd__buf_2

* ring front end as in the ring cell: stage 1, the replica, the window, the reference path,
* the timeout and the flags, with stages 2 to 4 for the window's inputs
xvtoi vdd vss vctrl ibias vp vn ring_vtoi
xstage1 vdd vss vp vn fb rs rsx tim win winn n1 ring_mux
xstage2 vdd vss vp vn n1 n2 ring_inv
xstage3 vdd vss vp vn n2 n3 ring_inv
xstage4 vdd vss vp vn n3 n4 ring_inv
xstage5a vdd vss vp vn n4s fb ring_inv
xstage5b vdd vss vp vn n4s fb ring_inv
xbandn0 vdd vss band0 bandn0 ring_not
xbandn1 vdd vss band1 bandn1 ring_not
xbandn2 vdd vss band2 bandn2 ring_not
xband1 vss bandn2 bandn1 bandn0 n1 ring_band
xband2 vss bandn2 bandn1 bandn0 n2 ring_band
xband3 vss bandn2 bandn1 bandn0 n3 ring_band
xband4 vss bandn2 bandn1 bandn0 n4 ring_band
xband5 vss bandn2 bandn1 bandn0 fb ring_band
xband6 vss bandn2 bandn1 bandn0 fb ring_band
xiso1 vdd vss n1 n1x ring_isolow
xiso2 vdd vss n2 n2x ring_hi
xiso3 vdd vss n3 n3x ring_opener
xiso4 vdd vss n4 n4x ring_iso
xiso5 vdd vss fb fbx ring_iso
xinj vdd vss n1x injn ring_not4
xinj2 vdd vss injn inj ring_not4
xrep vdd vss vp vn fb vss vss vss vss vdd own1 ring_mux
xrep2 vdd vss vp vn own1 own2 ring_inv
xrepband vss bandn2 bandn1 bandn0 own1 ring_band
xrepband2 vss bandn2 bandn1 bandn0 own2 ring_band
xrepiso vdd vss own1 own1x ring_isolow
xrepiso2 vdd vss own2 own2x ring_iso
xown vdd vss own1x ownn ring_not4
xown2 vdd vss ownn own ring_not4
xtimer vdd vss own1 win winn tim ring_timer
xtimerdummy vdd vss n1 win winn timdummy ring_timer
xtimload vdd vss timdummy timload ring_not8
xwincond vdd vss n1x own1x wincond ring_nand2
xwindown vdd vss n2x count8 wincond opened ring_nand3
xwindow vdd vss opened win ring_not8
xwinn vdd vss win winn ring_not4
xsamp vdd vss opened samp ring_not4
xrefn vdd vss ref_in refn ring_not4
xref vdd vss refn ref ring_not8
xenn vdd vss inj_en enn ring_not
xarm vdd vss ref refn win winn inj_en enn arm armn ring_arm
xrefan vdd vss ref arm count8 refan ring_nand3
xshaper vdd vss vp vn refan n3x rs ring_shaper
xrsband vss bandn2 bandn1 bandn0 rs ring_band
xrsload vdd vss rs rsload ring_not4
xisors vdd vss rs rsx ring_iso
xrefgn vdd vss n1x win refgn ring_nand2
xrefg vdd vss refgn ref_g ring_not4
xfbgn vdd vss own1x win fbgn ring_nand2
xfbg vdd vss fbgn fb_g ring_not4
xlate vdd vss tim rsx fwin late ring_late
xflags vdd vss count8 n3x refan late early late_first fwin fwinn ring_flags
cw1 n1 vss 'wire_load*3f'
cw2 n2 vss 'wire_load*3f'
cw3 n3 vss 'wire_load*3f'
cw4 n4 vss 'wire_load*3f'
cw5 fb vss 'wire_load*4f'
cw6 own1 vss 'wire_load*3f'
cw7 own2 vss 'wire_load*3f'
cw8 rs vss 'wire_load*2f'
cw9 tim vss 'wire_load*2f'
cw10 win vss 'wire_load*4f'
cw11 winn vss 'wire_load*1f'
cw12 ref vss 'wire_load*3f'
cw13 arm vss 'wire_load*1f'
cw14 late vss 'wire_load*1f'
cw15 ref_g vss 'wire_load*1f'
cw16 fb_g vss 'wire_load*1f'

* n4 keeps stage 5's input load, and stage 5 drives the fb load of the ring
xload5a vdd vss vp vn n4 fbdummy ring_inv
xload5b vdd vss vp vn n4 fbdummy ring_inv
xloadband5 vss bandn2 bandn1 bandn0 fbdummy ring_band
xloadband6 vss bandn2 bandn1 bandn0 fbdummy ring_band
cwdummy fbdummy vss 'wire_load*4f'
cwdrive n4s vss 'wire_load*3f'

* fb's next stages outside the ring: the select counter's clock inverter and the output buffer
xselect_load fb 0 0 vdd vdd fbselect sky130_fd_sc_hd__inv_1
xoutbuf vdd vss fb clk_out outbuf
cclk clk_out vss 200f

* detector, pump with C_int, and sampler as in the loop
xpfd vdd vss ref_g fb_g vss pump_on up dn pfd
xpump vdd vss up dn pump_on band2 band1 band0 trim4 trim3 trim2 trim1 trim0 ibias clamp v_low vctrl pump
xbbpd vdd vss inj own samp bb bbpd
xbb_load bb 0 0 vdd_bench vdd_bench bb_logic sky130_fd_sc_hd__buf_2
cearly early vss 2f
clatefirst late_first vss 2f

* hold vctrl at its lock value
vc_source vc_level 0 {vc}
rhold vc_level vctrl 1

.tran 1p {stop} 0 {tstep}
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata offset.data v(ref_in) v(rs) v(fb) v(n1) v(own1) v(ref_g) v(fb_g) v(win) v(samp) v(bb) v(late) v(early) v(late_first) v(inj) v(own) v(n4) i(vc_source)
.endc
.end
