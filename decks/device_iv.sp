* pils bench device_iv: @DEVICE@ w=@W_UM@ um l=@L_UM@ um, process @PROCESS@, @TEMPERATURES@ C
* ==================================================================================================
* device_iv.sp: one device's channel and body currents, diode-connected and off
* ==================================================================================================
* Filled by pils (lib/pils/ekv.tcl) from decks/device_iv.sp. One session per device and process; the
* models load once and the temperature changes with `option temp`.
*
* Curve "on": gate tied to drain, VGS = VDS from @V_FIRST@ V to @V_LAST@ V in @V_STEP@ V steps.
* Curve "off": gate tied to source, VGS = 0 and VDS over the same values.
* Source and body sit at 0 V on sources of their own. The channel current is read at the source
* (is). The drain-to-body junction current, and at high VDS the substrate current, leave through the
* body (ib), so they are not in it. A pfet is driven with negative drain and gate voltages, so that
* both curves are printed as magnitudes: v is |VDS| in V, is and ib in A, positive.
* Results go to @RESULTS@ as "name = value" lines; the last is "pils_done = 1".
.lib "@MODELS@" @PROCESS@
.option noinit klu
* gmin of 1e-18 S: the junction current is about 1e-14 A, and the default 1e-12 S would add 1e-13 A
* to it at 0.1 V.
.option gmin=1e-18

* ---- devices -------------------------------------------------------------------------------------
* The off device's gate sits on its source node, not on ground: with the gate on ground an .op
* reads a source current of exactly 0 where the channel carries 3.5e-18 A (ss, -40 C).
xon  don  don  son  bon  @DEVICE@ w=@W_UM@ l=@L_UM@
xoff doff soff soff boff @DEVICE@ w=@W_UM@ l=@L_UM@
von  don  0 0
voff doff 0 0
vson son  0 0
vsof soff 0 0
vbon bon  0 0
vbof boff 0 0

.control
echo "bench = device_iv" > @RESULTS@
echo "device = @DEVICE@" >> @RESULTS@
echo "process = @PROCESS@" >> @RESULTS@
echo "w = @W@" >> @RESULTS@
echo "l = @L@" >> @RESULTS@
foreach t @TEMPERATURES@
  option temp=$t
  echo "temperature = $t" >> @RESULTS@

* ---- VGS = VDS -----------------------------------------------------------------------------------
  dc von @DC_FIRST@ @DC_LAST@ @DC_STEP@
  let vs = @POLARITY@ * v(don)
  let is = @POLARITY@ * i(vson)
  let ib = @POLARITY@ * i(vbon)
  echo "curve = on" >> @RESULTS@
  let k = 0
  while k < length(is)
    let vk = vs[k]
    let ik = is[k]
    let bk = ib[k]
    echo "v = $&vk" >> @RESULTS@
    echo "is = $&ik" >> @RESULTS@
    echo "ib = $&bk" >> @RESULTS@
    let k = k + 1
  end
  destroy all

* ---- VGS = 0 -------------------------------------------------------------------------------------
  dc voff @DC_FIRST@ @DC_LAST@ @DC_STEP@
  let vs = @POLARITY@ * v(doff)
  let is = @POLARITY@ * i(vsof)
  let ib = @POLARITY@ * i(vbof)
  echo "curve = off" >> @RESULTS@
  let k = 0
  while k < length(is)
    let vk = vs[k]
    let ik = is[k]
    let bk = ib[k]
    echo "v = $&vk" >> @RESULTS@
    echo "is = $&ik" >> @RESULTS@
    echo "ib = $&bk" >> @RESULTS@
    let k = k + 1
  end
  destroy all
end
echo "pils_done = 1" >> @RESULTS@
quit
.endc
.end
