* pils bench device_iv: @DEVICE@ w=@W_UM@ um l=@L_UM@ um, process @PROCESS@, @TEMPERATURES@ C
* ==================================================================================================
* device_iv.sp: one device's drain current, diode-connected and off
* ==================================================================================================
* Filled by pils (lib/pils/ekv.tcl) from decks/device_iv.sp. One session per device and process; the
* models load once and the temperature changes with `option temp`.
*
* Curve "on": gate tied to drain, VGS = VDS from @V_FIRST@ V to @V_LAST@ V in @V_STEP@ V steps.
* Curve "off": gate tied to source, VGS = 0 and VDS over the same values.
* Source and body sit at 0 V. A pfet is driven with negative drain and gate voltages, so that both
* curves are printed as magnitudes: v is |VDS| in V and id the drain current in A, positive.
* Results go to @RESULTS@ as "name = value" lines; the last is "pils_done = 1".
.lib "@MODELS@" @PROCESS@
.option noinit klu
* gmin of 1e-18 S: at -40 C the off current of pfet_01v8_hvt is about 1e-14 A at 0.1 V, and the
* default 1e-12 S would add 1e-13 A to it.
.option gmin=1e-18

* ---- devices -------------------------------------------------------------------------------------
xon  don  don  0 0 @DEVICE@ w=@W_UM@ l=@L_UM@
xoff doff 0    0 0 @DEVICE@ w=@W_UM@ l=@L_UM@
von  don  0 0
voff doff 0 0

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
  let is = @CURRENT_SIGN@ * i(von)
  echo "curve = on" >> @RESULTS@
  let k = 0
  while k < length(is)
    let vk = vs[k]
    let ik = is[k]
    echo "v = $&vk" >> @RESULTS@
    echo "id = $&ik" >> @RESULTS@
    let k = k + 1
  end
  destroy all

* ---- VGS = 0 -------------------------------------------------------------------------------------
  dc voff @DC_FIRST@ @DC_LAST@ @DC_STEP@
  let vs = @POLARITY@ * v(doff)
  let is = @CURRENT_SIGN@ * i(voff)
  echo "curve = off" >> @RESULTS@
  let k = 0
  while k < length(is)
    let vk = vs[k]
    let ik = is[k]
    echo "v = $&vk" >> @RESULTS@
    echo "id = $&ik" >> @RESULTS@
    let k = k + 1
  end
  destroy all
end
echo "pils_done = 1" >> @RESULTS@
quit
.endc
.end
