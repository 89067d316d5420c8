Co-simulated ring and ngspice's stock shim
==========================================

The first settling-run deck with the ring model built by ``ngspice vlnggen -- --timing`` stopped
at the start of the transient with ``free(): double free detected in tcache 2``. A backtrace put
the failure in Verilator's ``$fopen`` (the ring model reading its parameter file) during the
model's first evaluation. The same library ran in a deck of a few digital sources and resistors.

The shim that vlnggen links in (verilator_shim.cpp from ngspice's scripts) creates the Verilator
context in a local ``unique_ptr`` inside ``Cosim_setup``, so the context is freed when setup
returns while the model keeps using it. The logic's own library survives this because it opens
no file and asks the context for nothing. The ring model's file table lived in the freed context,
and in a deck large enough for ngspice to reuse that memory the heap broke. The shim also passes
d_cosim's ``sim_args`` to nobody, so a Verilator model there gets no plusargs.

The settling run's library (``make settle-cosim``) is linked as vlnggen links its own but with a
shim of the bench's (benches/cosim/settle_shim.cpp) that keeps the context for the life of the
model, frees it in d_cosim's cleanup and hands ``sim_args`` to the model as plusargs. The
library exports ``Cosim_setup`` alone, because d_cosim loads every library with RTLD_GLOBAL and
the logic's library, built without timing, carries a Verilator runtime of its own.

The figures are from settling-run decks at typical on the schematic netlists, outside CI.
