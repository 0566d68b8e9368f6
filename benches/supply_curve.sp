* tagref VREF over the supply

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
set wr_singlescale

* Sweep down from 3.0 V, then up from 0 V, since the core can hold two states near 1.2 V
dc vsup 3.0 0 -0.01
let ibias_na = i(vib)*1e9
wrdata supply_down.txt v(vref) ibias_na
let vref_down = v(vref)[0]
echo "vref_down_3v0_v = $&vref_down"
let core_na = ibias_na[0]
echo "core_na = $&core_na"
dc vsup 0 3.0 0.01
let ibias_na = i(vib)*1e9
wrdata supply_up.txt v(vref) ibias_na
let vref_up = v(vref)[length(v(vref)) - 1]
echo "vref_up_3v0_v = $&vref_up"
.endc
.end
