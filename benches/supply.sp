* tagref supply current

.include ../spice/tagref_startup.spice
.include ../spice/tagref_core.spice
.include ../spice/tagref_trim.spice
.include ../spice/tagref_filter.spice
.include ../spice/tagref.spice

* Supply ramp through the rectifier's output impedance
Vsup sup 0 pwl(0 0 10u {vdd})
Rsup sup vdd 10

* Trim pins high, the input stages' worst case
Vdig dig 0 {vdig}
Rt4 dig trim4 1k
Rt3 dig trim3 1k
Rt2 dig trim2 1k
Rt1 dig trim1 1k
Rt0 dig trim0 1k
Xdut vdd 0 vref ibias trim4 trim3 trim2 trim1 trim0 tagref

* Next stage: 0.5 pF of hv gate on VREF with no DC path, a diode-connected input on IBIAS
XMgate 0 vref 0 0 sg13_hv_nmos w=16u l=10u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Vib ibias ib 0
XMload ib ib 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save i(vsup) i(vib) v(vref)
tran 0.1u 500u 0 0.1u uic
meas tran idd avg i(vsup) from=400u to=500u
meas tran core_a find i(vib) at=500u
let idd_ua = -idd*1e6
let core_na = core_a*1e9
echo "core_na = $&core_na"

* Print no figure for a core that is not running
if core_na > 20
  echo "idd_ua = $&idd_ua"
end
.endc
.end
