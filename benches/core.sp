* tagref extracted core, bias current over temperature

.include ../spice/tagref_startup.spice
.include ../spice/tagref_core.spice
.include ../spice/tagref_trim.spice
.include ../spice/tagref_filter.spice

* Supply through the rectifier's output impedance
Vsup sup 0 {vdd}
Rsup sup vdd 10

* Core with the schematic start-up, trim switches and filter
Xstartup vdd 0 pg ng tagref_startup
Xcore vdd 0 vref ibias pg ng t0 t1 t2 t3 t4 t5 tagref_core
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
save v(vref) i(vib) i(vsup)
dc temp 0 70 5
let ib = i(vib)*1e9
let rail = -i(vsup)*1e9
let low = vecmin(ib)
let high = vecmax(ib)
let rail_low = vecmin(rail)

* figures only from a running macro, whose rail current is far above 20 nA
if rail_low > 20
  echo "rail_na = $&rail_low"
  echo "ibias_na = $&low"
  echo "ibias_na = $&high"
end
.endc
.end
