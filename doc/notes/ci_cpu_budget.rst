CI over its CPU budget
======================

The clean-clone CI run at the earlier design took 2629 s and 167.9 core-minutes, over the 120
core-minutes that a 2-core machine gives in CI's two hours. Three things made it so:

- The loop bench ran the whole sequence on transistors at typical (275 frames, 1624 s of
  ngspice CPU) and 60 frames at slow and fast, which never reached lock.
- The loop and holdover benches each ran their own ring tables, edge runs and zero-charge runs
  before their loop runs, up to 15 minutes a corner of the loop bench's 25, although the blocks
  bench at the same corner made most of the same runs.
- Every bench ran beside up to seven others, and a time step of the loop deck then cost 13.4 ms
  of CPU against 9.1 ms alone, so the CPU time grew with the load and not only the wall time.

Three changes answer them:

- The loop bench runs the specification's two-run form (design note "Loop run in two parts"):
  the sequence on the model, then about 100 frames on transistors with the codes held, at
  every corner.
- ngspice runs go through a run cache in build/spice-cache. A run is known by the hash of its
  deck, every file in its folder, and the subcircuits that it uses, read by content, so a bench
  that asks for a run that another bench has made, or is making, waits for it and takes its
  files. The loop bench fits the model with the blocks bench's own calls, and the holdover bench
  takes the blocks bench's ring table, so one sign-off run makes each block run once. A planted
  fault in the pump leaves the ring's runs in the cache, and the C_int fault's blocks run at
  fast took 138 s of CPU instead of a whole bench.
- At most half as many ngspice runs as there are cores (at least two) run at once, over every
  bench of a sign-off run, through lock files in build/spice-slots.

The figures are from the CI run at commit b0f27d9 and from bench runs alone at typical, slow and
fast on the schematic netlists.
