* bromdll logic alone through its prelude
.param vdd=1.8 tstop=100n
.param cosim_lib="../../cosim/mdll_logic.so"
.include params.spice

* logic, co-simulated, with its bench prelude and the macro's pins low
.include logic.spice

* ngspice wants one analog node
vground ground 0 0
rground ground 0 1k

.tran 10p {tstop}

.control
set num_threads=1
run
.include record.spice
.endc

.end
