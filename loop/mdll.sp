* bromdll analog top

* The blocks come from cells.spice, which the bench runner fills with the netlisted
* schematics of cells/. Logic outputs reach these ports through the logic's own
* output buffers (sky130_fd_sc_hd__buf_2) in the bench.

.subckt mdll vdd vss ref_in bias_en band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ inj_en pump_on clamp clk_out div8 div32 bb early late_first

* bias and reference levels
xbias vdd vss bias_en ibias v_low bias

* ring with its multiplexer, timeout and bands
xring vdd vss vctrl v_low ref_in count8 inj_en band2 band1 band0 fb ref_g fb_g late
+ early late_first inj own samp ring

* select counter and monitor divider
xseldiv vdd vss fb inj_en count8 div8 seldiv
xdiv4 vdd vss div8 div32 div4

* detector, pump and integrating capacitor
* The ring's ref_g also rises on late, so a frame that late wins is compared like any other
* and pumps down for the timeout. The detector's own late input, which would reset it
* without pumping, is therefore held low.
xpfd vdd vss ref_g fb_g vss pump_on up dn pfd
xpump vdd vss up dn pump_on band2 band1 band0 trim4 trim3 trim2 trim1 trim0 ibias clamp
+ v_low vctrl pump

* sign of the injected n1 edge against the replica's own edge, once a frame
xbbpd vdd vss inj own samp bb bbpd

* serializer clock
xoutbuf vdd vss fb clk_out outbuf

.ends
