Late frames voted for a lower trim code
=======================================

In a late_first frame the reference lost to the timeout, so it lagged the ring's own edge by
more than the timeout and the static phase error was positive. A higher trim code lowers the
detector's zero-charge delay and so the error, but the trim search counted such a frame as a
vote for a lower code, with bb. A trial code that put the zero-charge delay past the timeout
would have been cleared and the loop pushed further late. The pump's charge in a late frame
(down for the timeout) hides this while acquisition lasts, and it needs a zero-charge delay of
at least the timeout. The trim reaches about 55 ps each side and the timeout is 94 ps or more
at every corner, so no run showed it.

A late_first frame now votes for a higher code whatever bb says. The trim search's unit bench
holds the case: with the preset at code 9, the zero at 20.5 and late_first in every frame, two
tracker blocks take the code to 11.

The case was found by reading the trim search against the loop's signs, not in a run.
