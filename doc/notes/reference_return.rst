Periods out of bounds around a lost and returning reference
==========================================================

The logic bench stops the reference after lock at 75 MHz and brings it back at 16 phases of a
period. Three kinds of period break the bounds that the plan sets for this case, 10% of the
locked period either way and no period shorter than the locked one less the window lead.

While the reference is away and before the flag, each frame passes late and is one timeout
long, 10.1 to 10.5% over the locked period, because the timeout is 1.04 stage delays at band 4
instead of at most 0.8. After the return the sequencer rejoins acquisition with the kept codes,
and the reference lands at an arbitrary phase of the free-running frame. Early frames then
pump vctrl past its locked value (0.5664 against 0.5573 V) while the phase still slips, so the
injected periods come out up to 7.3% short against a lead of 4.4%, and the late frames that
follow are up to 13.4% long. Every return locked again, 6.8 to 6.9 us after the reference came
back.

A loss of reference during the trim is not flagged at all, because the detector is armed only
at lock. The pump stays on with the ref-domain sequencer frozen, each late frame pumps down,
and vctrl fell by 399 mV during a 2 us gap. The plan runs the detector from the bias step on.

Both are open. The figures are from the model with the typical corner's parameters (the logic
bench's case file) and the logic as merged, outside CI.
