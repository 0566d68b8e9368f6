* tagref whole macro from a supply ramp

.include ../spice/tagref_startup.spice
.include ../spice/tagref_core.spice
.include ../spice/tagref_trim.spice
.include ../spice/tagref_filter.spice
.include ../spice/tagref.spice

* Supply ramp through the rectifier's output impedance
Vsup sup 0 pwl(0 0 10u {vdd})
Rsup sup vdd 10

* Macro with the trim pins left undriven
Xdut vdd 0 vref ibias trim4 trim3 trim2 trim1 trim0 tagref

* Next stage: 0.5 pF of hv gate on VREF with no DC path, a diode-connected input on IBIAS
XMgate 0 vref 0 0 sg13_hv_nmos w=16u l=10u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Vib ibias ib 0
XMload ib ib 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save v(vref) i(vib)
tran 0.1u 400u 0 0.1u uic
meas tran vref_v find v(vref) at=400u
meas tran core_a find i(vib) at=400u
let core_na = core_a*1e9
echo "core_na = $&core_na"
.endc
.end
