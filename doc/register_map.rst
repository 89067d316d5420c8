Logic and register map
======================

The logic runs the start-up sequence, trims the pump's offset, declares lock, watches the ring's
rate and the reference, and reports all of it through an 8-register port. It has four clock
domains: the reference (ref_clk), which runs the sequencer, the trim, the lock detector and
the monitor; div32, which counts ring cycles; div8 (its falling edge), which watches the
reference; and reg_clk, which serves the register port. rst_n is asynchronous and is released
through a two-flop synchroniser in each domain.

Start-up
--------

After reset, or when you set CONTROL.enable or write CONTROL.restart, the sequencer takes the
control values of that moment and runs the steps below in order. Each step has a limit, and a
step that reaches it sets STATUS.cal_fail and stops the sequence with the pump held until the
next start. STATUS.state gives the step.

=====  ===========  ==============================================================  ==================
State  Step         What happens                                                    Limit (ref cycles)
=====  ===========  ==============================================================  ==================
0      off          CONTROL.enable is low, and bias, injection and pump are off
1      bias         bias_en is set                                                  16 (fixed)
2      band search  vctrl clamped, injection and pump off, three 128-cycle windows  1024
3      acquisition  injection and pump on, trim at code 16                          400
4      trim         five-bit trim search on the sampler                             400
5      track        tracker running, lock when its conditions hold                  1024 until lock
6      holdover     reference lost in the trim or later, codes kept, one count      512
                    decides
7      failed       a limit was reached, pump held
=====  ===========  ==============================================================  ==================

The band search tries bands 4, then 2 or 6, then the odd band next to that, and keeps each
trial bit while the 128-cycle count is at most 30 (the target is 32). Each window opens after
the band has been set, one every 152 cycles. A search that keeps no bit ends on band 0, which
no trial has measured, so a fourth window confirms it and sets cal_fail if its count is above
30. With CONTROL.band_manual set, the search and the clamp are skipped, the band is MANUAL.band,
and vctrl starts where it is.

Acquisition holds for 96 frames (40 with CONTROL.trim_step) and ends after 16 frames in a row
with neither early nor late_first. After a holdover it begins with the pump held (see Loss of
reference). The trim then searches its five bits with 35 settle frames and 32 decisions a bit
(12 and 16 with trim_step), or loads MANUAL.trim with CONTROL.trim_manual, and goes on as a
tracker that moves one code on a majority of 64 decisions (16 with trim_step).

Lock and loss of lock
---------------------

Lock is asserted after two tracker reversals and a 128-cycle count of 32 +/- 1 taken since the
trim started. None of the conditions relies on noise, so a noiseless simulation locks as
silicon does. Loss of lock (lol) is flagged when the tracker reaches code 0 or 31, moves more
than four codes from the search result, sees a late_first frame while locked, or when the
monitor flags. lol holds until the next start, and lock stays low meanwhile.

Rate monitor
------------

Once locked, the counter's windows are 2^WINDOW.log2 reference cycles long (7 to 12, other
values are clamped) and the monitor compares each count with LIMIT_LOW and LIMIT_HIGH. The
expected count is 2^(log2 - 2), 512 with the default window of 2048 cycles. The default limits
of 506 and 518 flag a 2% rate error (10.2 counts) and stay quiet at 0.5% (2.6 counts). A count
outside the limits sets rate_error, which holds until the next start, and also sets lol. The
first window judged is the first one that opens after lock. Set CONTROL.monitor_on to 0 to keep
128-cycle windows after lock.

Loss of reference
-----------------

With CONTROL.lor_on set, the loss-of-reference detector is armed when acquisition ends and the
trim begins, and stays armed through tracking and holdover. It samples a toggle of the reference
on each falling edge of div8, about a third of a frame after the reference edge, and flags after
two frames without a change, 3.3 to 3.4 frames after the last edge. The flag holds the pump,
turns injection off and drops lock at once from the div8 domain, because the reference domain
stops with its clock. band and trim keep their codes. Until the flag, every frame passes late,
so while the detector is armed the pump is also held on the first four late frames in a row. The
first late frame still pumps, because its flag is read after its pulse. A fifth late frame in a
row, which only a present reference can cause, pumps as usual.

When the reference returns, the flag clears after 16 div8 cycles that each saw an edge. The
sequencer, now in holdover, measures one 128-cycle count with injection still off. A count of
32 +/- 1 rejoins acquisition with the kept band and trim, and any other count starts a new band
search. Acquisition then turns injection on with the pump held, and the injected edges move the
ring towards the reference by the window lead or the timeout a frame. The pump comes on after
two frames in a row with neither flag (no sooner than the fourth frame), or when the flags switch
between early and late with no clean frame between and hold for two frames, which only a rate
error can cause, or after 512 frames. A single frame does not end the wait, because a reference
that falls inside the window just after an injection at the opening reads as a clean or early
frame and the next window passes late. Acquisition goes on from there as at start-up. After a loss during tracking the trim
then tracks from the kept code. After a loss during the trim the search starts over once
acquisition ends. Lock stays low until the loop locks again. The detector is disarmed when the
sequencer leaves holdover, and a reference lost during the band search or acquisition is not
flagged.

Register port
-------------

A write takes place on the rising edge of reg_clk with reg_en and reg_we high. A read with
reg_en high and reg_we low returns the word on reg_rdata after the next rising edge. The
control values cross to the reference domain as quasi-static values and take effect at the
next start. Status bits cross through two-flop synchronisers. STATUS.state, CODES and COUNT cross
together as one word on a toggle handshake, so a read never returns a word that is half old
and half new. reg_clk must run while an event is high for its STATUS bit to be set.

=======  ==========  =====  ===========  ======  ================================================
Address  Register    Bits   Field        Reset   Access and meaning
=======  ==========  =====  ===========  ======  ================================================
0        CONTROL     0      enable       1       read/write, runs the sequence
                     1      restart      0       write 1 to start again, reads 0
                     2      monitor_on   1       read/write, rate monitor after lock
                     3      lor_on       1       read/write, loss-of-reference detector
                     4      band_manual  0       read/write, skip the band search
                     5      trim_manual  0       read/write, load MANUAL.trim instead of searching
                     6      trim_step    0       read/write, short trim and hold counts
1        MANUAL      4:0    trim         16      read/write
                     10:8   band         4       read/write
2        WINDOW      3:0    log2         11      read/write, monitor window 2^log2 cycles
3        LIMIT_LOW   12:0   value        506     read/write, lowest good monitor count
4        LIMIT_HIGH  12:0   value        518     read/write, highest good monitor count
5        STATUS      2:0    state        0       read only, sequencer step
                     4      lock         0       read only
                     8      lol          0       sticky, write 1 to clear
                     9      lor          0       sticky, write 1 to clear
                     10     rate_error   0       sticky, write 1 to clear
                     11     cal_fail     0       sticky, write 1 to clear
6        CODES       4:0    trim         16      read only
                     10:8   band         4       read only
7        COUNT       12:0   value        0       read only, last count word
=======  ==========  =====  ===========  ======  ================================================

The loop run on transistors starts from a preset: it writes MANUAL with the band and trim code
and then CONTROL with enable, monitor_on, lor_on, band_manual, trim_manual, trim_step and
restart (0x007F), which are the writes that the benches' register source (mdll.registers)
makes for a preset.
