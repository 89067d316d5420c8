Trim search on transistors
==========================

``make trim-search`` runs the sequencer's own five-bit trim search from code 16 on the
transistor loop at typical, from the loop bench's preset band and control voltage, and then the
tracker until lock. By default it uses the short trim counts (CONTROL.trim_step), 12 settling and
16 voting frames a bit and 16-frame tracker blocks. ``TRIM_STEP=0`` selects the full counts,
which need about 860 frames.

The first run, at commit 6e96d8f, gave the run 320 frames, and lock came one frame before its
end, so the bench failed without a locked figure. The run itself went as the sequence
intends:

==============================  =============  ==========
Event                           Frame          Trim code
==============================  =============  ==========
Acquisition ends, search starts 112.8          16
MSB trial decided               141.8          8
Next trials                     169.8, 197.8   12, 14
LSB trial                       225.8          15
Search result                   253.8          14
Tracker steps                   269.8 to 317.8 15, 16, 15, 16
Lock                            318.8          16
==============================  =============  ==========

The untrimmed error over the last 15 frames of acquisition was +24.9 ps, and the count was 32
in both 128-cycle windows. The search ended at code 14, one code below the pair 15 and 16 that
the tracker then dithered over, and one below the code that the loop bench presets from the
block runs (15). With 16 votes a bit, the search can end one code off, and the tracker corrects
it in two blocks. The run took 140,777 time steps and 1648 s of ngspice wall time (1732 s for
the whole bench, one ngspice process) on the shared machine.

The target now gives the short search 370 frames, which leaves the tracker cycle after lock
inside the run. The second run, at commit 35275a6 with the merged logic, went the same way: the
search ended at code 14 at frame 251.8, the tracker moved to 15 and 16, and lock came at frame
316.8 and held through the tracker cycle after it. The static phase error was +18.97 ps after
the trim and +24.08 ps at code 16, the spur -37.14 dBc and the count 32. That run took 162,691
time steps, 1886 s of ngspice CPU time and 2035 s of wall time (2179 s for the whole bench).

The figures are from the trim-search run at typical on the schematic netlists, outside CI.
