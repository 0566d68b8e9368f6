* tagref line regulation

.include ../spice/tagref_startup.spice
.include ../spice/tagref_core.spice
.include ../spice/tagref_trim.spice
.include ../spice/tagref_filter.spice
.include ../spice/tagref.spice

* Supply through the rectifier's output impedance
Vsup sup 0 {vdd}
Rsup sup vdd 10

* Macro at the centre code, trim pins undriven
Xdut vdd 0 vref ibias trim4 trim3 trim2 trim1 trim0 tagref

* Next stage: 0.5 pF of hv gate on VREF with no DC path, a diode-connected input on IBIAS
XMgate 0 vref 0 0 sg13_hv_nmos w=16u l=10u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Vib ibias ib 0
XMload ib ib 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
* A failed operating point falls back to a transient: run it for 1 ms in 0.1 us steps, so that
* the start-up and the filter settle, instead of ngspice's 10 us that leaves the core starting
optran 1 1 1 0.1u 1m 0
save v(vref) i(vib)
dc vsup 1.6 3.0 0.02

* Print the core current over the sweep
let core = i(vib)*1e9
let core_low = vecmin(core)
let core_high = vecmax(core)
echo "core_na = $&core_low"
echo "core_na = $&core_high"

* Count the points off the running state
let sweep = "v-sweep"
let refused = 0
let index = 0
while index < length(core)
  let value = core[index]
  if value < 60 | value > 160
    let at = sweep[index]
    echo "refused: core at $&value nA at $&at V, outside 60 to 160 nA"
    let refused = refused + 1
  end
  let index = index + 1
end

* Print the figure only from a running core
if refused = 0
  let range = vecmax(v(vref)) - vecmin(v(vref))
  let reg = range/1.4*1000
  echo "reg_mv_per_v = $&reg"
else
  echo "no figure: the core left 60 to 160 nA at $&refused points"
end
.endc
.end
