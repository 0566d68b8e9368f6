* tagref extracted core, bias current over temperature

.include ../spice/tagref_startup.spice
.include ../spice/tagref_core.spice
.include ../spice/tagref_trim.spice
.include ../spice/tagref_filter.spice

* Supply through the rectifier's output impedance
Vsup sup 0 {vdd}
Rsup sup vdd 10

* Core with the schematic start-up, trim switches and filter
Xstartup vdd 0 pg ng vcn vcp tagref_startup
Xcore vdd 0 vref ibias pg ng vcn vcp t0 t1 t2 t3 t4 t5 tagref_core
Xtrim vdd 0 pg trim4 trim3 trim2 trim1 trim0 t0 t1 t2 t3 t4 t5 tagref_trim
Xfilter vref 0 tagref_filter

* Trim pins held low, untrimmed
Rtrim4 trim4 0 1meg
Rtrim3 trim3 0 1meg
Rtrim2 trim2 0 1meg
Rtrim1 trim1 0 1meg
Rtrim0 trim0 0 1meg

* Next stage: 0.5 pF of hv gate on VREF, a diode-connected input on IBIAS
XMgate 0 vref 0 0 sg13_hv_nmos w=16u l=10u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Vib ibias ib 0
XMload ib ib 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
* A failed operating point falls back to a transient: run it for 1 ms in 0.1 us steps, so that
* the start-up and the filter settle, instead of ngspice's 10 us that leaves the core starting
optran 1 1 1 0.1u 1m 0
save v(vref) i(vib) i(vsup)
dc temp 0 70 5

* Print the core current over the sweep
let core = i(vib)*1e9
let core_low = vecmin(core)
let core_high = vecmax(core)
echo "core_na = $&core_low"
echo "core_na = $&core_high"

* Count the points off the running state
let sweep = "temp-sweep"
let refused = 0
let index = 0
while index < length(core)
  let value = core[index]
  if value < 60 | value > 160
    let at = sweep[index]
    echo "refused: core at $&value nA at $&at C, outside 60 to 160 nA"
    let refused = refused + 1
  end
  let index = index + 1
end

* Print the figures only from a running core
if refused = 0
  let rail_low = vecmin(-i(vsup))*1e9
  echo "rail_na = $&rail_low"
  echo "ibias_na = $&core_low"
  echo "ibias_na = $&core_high"
else
  echo "no figures: the core left 60 to 160 nA at $&refused points"
end
.endc
.end
