* pils bench bench_reset: @CELL@ at @CORNER@ (@FLAVOUR@ netlist), one point per alterparam and reset
* ==================================================================================================
* bench_reset.sp: arc points set by alterparam and reset
* ==================================================================================================
* Filled by pils bench (lib/pils/ekv.tcl) from decks/bench_reset.sp. The same circuit, input ramp,
* window and measurement as decks/arc.sp and decks/arc_loop.sp for @RELATED@ to @PIN@, but each point
* sets the slew and the load as parameters and re-sources the circuit with `reset`, the route that
* design review R3.4 compares with alter.
* Delay: @RELATED@ at @TH_IN_RISE@ V or @TH_IN_FALL@ V to @PIN@ at @TH_OUT_RISE@ V or @TH_OUT_FALL@ V.
* Window after each edge start: the full ramp plus 1.5 x delay_limit (@WINDOW@ s).
* The session begins with rusage everything (the netlist loading time, before any reset) and each
* point prints rusage trantime, which pils bench sums.
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.temp @TEMPERATURE@
.option noinit method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 klu
.option gmin=1e-15

* ---- point parameters ----------------------------------------------------------------------------
.param sl = @SLEW0@
.param cl = @CAP0@
.param ramp = {sl * @RAMP_PER_SLEW@}
.param t1 = @T_START@
.param t1e = {t1 + ramp}
.param t2 = {t1e + @WINDOW@}
.param t2e = {t2 + ramp}

* ---- rails, cell, input and load -----------------------------------------------------------------
@RAILS@
xdut @NODES@ @CELL@
@RELSRC@ @RELNODE@ 0 pwl(0 @IN_LOW@ {t1} @IN_LOW@ {t1e} @IN_HIGH@ {t2} @IN_HIGH@ {t2e} @IN_LOW@)
cload_@PINNODE@ @PINNODE@ 0 {cl}

.control
set wr_singlescale
echo "bench = bench_reset" > @RESULTS@
rusage everything
foreach sl @SLEWS@
  foreach cl @CAPS@
    alterparam sl = $sl
    alterparam cl = $cl
    reset
    save v(@RELNODE@) v(@PINNODE@)
    let ramp = $sl * @RAMP_PER_SLEW@
    let t1 = @T_START@
    let t1e = t1 + ramp
    let t2 = t1e + @WINDOW@
    let t2e = t2 + ramp
    let t3 = t2e + @WINDOW@
    let tend = t3 + (t3 - t1) / 1000
    let tstep = (t3 - t1) / 800
    set t1 = "$&t1"
    set t2 = "$&t2"
    tran $&tstep $&tend
    rusage trantime
    echo "input_net_transition = $sl" >> @RESULTS@
    echo "total_output_net_capacitance = $cl" >> @RESULTS@
    meas tran d_r trig v(@RELNODE@) val=@TH_IN_RISE@ td=$t1 rise=1 targ v(@PINNODE@) val=@TH_OUT_RISE@ td=$t1 rise=1
    meas tran d_f trig v(@RELNODE@) val=@TH_IN_FALL@ td=$t2 fall=1 targ v(@PINNODE@) val=@TH_OUT_FALL@ td=$t2 fall=1
    echo "cell_rise = $&d_r" >> @RESULTS@
    echo "cell_fall = $&d_f" >> @RESULTS@
    destroy all
  end
end
echo "pils_done = 1" >> @RESULTS@
quit
.endc
.end
