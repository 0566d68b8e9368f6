* tagref untrimmed corner spread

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

* DC load on VREF, off but for the output-resistance point
Iload vref 0 0

.control
* A failed operating point falls back to a transient: run it for 1 ms in 0.1 us steps, so that
* the start-up and the filter settle, instead of ngspice's 10 us that leaves the core starting
optran 1 1 1 0.1u 1m 0
save v(vref) v(xdut.t0) i(vib)
dc temp 0 70 1

* Points 0, 27 and 70 are 0, 27 and 70 C
let element = v(xdut.t0)
let box_mv = (vecmax(v(vref)) - vecmin(v(vref)))*1000
let core = i(vib)*1e9
let vref = v(vref)
let element_0 = element[0]
let element_27 = element[27]
let element_70 = element[70]
let vref_0 = vref[0]
let vref_27 = vref[27]
let vref_70 = vref[70]
let core_27 = core[27]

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

* Draw 1 nA from VREF at 27 C for the output resistance
alter iload dc = 1n
dc temp 27 27 1
let loaded = vecmax(v(vref))
let shift_mv_per_na = (dc1.vref_27 - loaded)*1000
let rout_mohm = shift_mv_per_na
let core_loaded = vecmax(i(vib))*1e9
let refused = dc1.refused
if core_loaded < 60 | core_loaded > 160
  echo "refused: core at $&core_loaded nA at 27 C with 1 nA drawn from VREF, outside 60 to 160 nA"
  let refused = refused + 1
end

* Untrimmed VREF at 27 C and 2.3 V, the mismatch figure, at every corner's process
alter iload dc = 0
alter vsup dc = 2.3
dc temp 27 27 1
let vref_2v3_mv = vecmax(v(vref))*1000
let core_2v3 = vecmax(i(vib))*1e9
let refused = dc2.refused
if core_2v3 < 60 | core_2v3 > 160
  echo "refused: core at $&core_2v3 nA at 27 C and 2.3 V, outside 60 to 160 nA"
  let refused = refused + 1
end

* Print the core current over the three analyses
let core_low = vecmin(dc1.core)
let core_high = vecmax(dc1.core)
if dc2.core_loaded < core_low
  let core_low = dc2.core_loaded
end
if dc2.core_loaded > core_high
  let core_high = dc2.core_loaded
end
if core_2v3 < core_low
  let core_low = core_2v3
end
if core_2v3 > core_high
  let core_high = core_2v3
end
echo "core_na = $&core_low"
echo "core_na = $&core_high"

* Print the figures only from a running core
if refused = 0
  echo "element_0c_v = $&dc1.element_0"
  echo "element_27c_v = $&dc1.element_27"
  echo "element_70c_v = $&dc1.element_70"
  echo "vref_0c_v = $&dc1.vref_0"
  echo "vref_27c_v = $&dc1.vref_27"
  echo "vref_70c_v = $&dc1.vref_70"
  echo "box_mv = $&dc1.box_mv"
  echo "core_27c_na = $&dc1.core_27"
  echo "shift_mv_per_na = $&dc2.shift_mv_per_na"
  echo "rout_mohm = $&dc2.rout_mohm"
  echo "vref_2v3_mv = $&vref_2v3_mv"
else
  echo "no figures: the core left 60 to 160 nA at $&refused points"
end
.endc
.end
