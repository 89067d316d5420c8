* bromdll logic prelude alone
.include header.spice
.include stdcells.spice

.param tstop=100n ref_start=1 ref_period=10n
.param cosim_lib="../../cosim/mdll_logic.so"
.include params.spice

vddl vddl 0 {vdd}

* macro pins: a reference from ref_start, the others quiet
vref ref_in 0 pulse(0 {vdd} {ref_start} 50p 50p {ref_period/2-50p} {ref_period})
vdiv8 div8 0 0
vdiv32 div32 0 0
vbb bb 0 0
vearly early 0 0
vlate late_first 0 0

.include logic.spice

.tran 100p {tstop}

.control
set num_threads=1
run
.include record.spice
.endc

.end
