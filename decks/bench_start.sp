* pils bench bench_start: an ngspice process that loads no model
* ==================================================================================================
* bench_start.sp: process start without a model
* ==================================================================================================
* Filled by pils bench (lib/pils/ekv.tcl). The same .spiceinit and exit as every other deck, one
* resistor and one .op, so that its wall time is the start and stop of a process alone.
.option noinit
vin in 0 1
rload in 0 1k

.control
op
let i_in = -i(vin)
echo "bench = bench_start" > @RESULTS@
echo "current = $&i_in" >> @RESULTS@
echo "pils_done = 1" >> @RESULTS@
quit
.endc
.end
