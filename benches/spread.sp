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

* Next stage: 0.5 pF of gate on VREF, a diode-connected input on IBIAS
Cload vref 0 0.5p
Vib ibias ib 0
XMload ib ib 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save v(vref) v(xdut.t0) i(vib)
dc temp 0 70 5
* Points 0, 5 and 14 are 0, 25 and 70 C
let vgs = v(xdut.t0)
let box_mv = (vecmax(v(vref)) - vecmin(v(vref)))*1000
let core_na = i(vib)*1e9
let vref = v(vref)
let vgs_0 = vgs[0]
let vgs_25 = vgs[5]
let vgs_70 = vgs[14]
let vref_0 = vref[0]
let vref_25 = vref[5]
let vref_70 = vref[14]
let core_25 = core_na[5]
echo "vgs_ms_0c_v = $&vgs_0"
echo "vgs_ms_25c_v = $&vgs_25"
echo "vgs_ms_70c_v = $&vgs_70"
echo "vref_0c_v = $&vref_0"
echo "vref_25c_v = $&vref_25"
echo "vref_70c_v = $&vref_70"
echo "box_mv = $&box_mv"
echo "core_25c_na = $&core_25"
.endc
.end
