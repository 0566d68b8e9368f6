* tagref start-up from a 1 ms supply ramp, curves

.include ../spice/tagref_startup.spice
.include ../spice/tagref_core.spice
.include ../spice/tagref_trim.spice
.include ../spice/tagref_filter.spice

* supply through its source impedance
Vsupply supply 0 pwl(0 0 1m {vdd})
Rsupply supply VDD 10

* start-up fed through its own sources
Vstartup_dd VDD startup_dd 0
Vstartup_ss startup_ss 0 0

* leaves as in the top level
Xstartup startup_dd startup_ss PG NG VCN VCP tagref_startup
Xcore VDD 0 VREF IBIAS PG NG VCN VCP T0 T1 T2 T3 T4 T5 tagref_core
Xtrim VDD 0 PG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T0 T1 T2 T3 T4 T5 tagref_trim
Xfilter VREF 0 tagref_filter

* loads of the next stage, 0.5 pF of hv gate on VREF
XMgate 0 VREF 0 0 sg13_hv_nmos w=16u l=10u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Vibias IBIAS ibias_load 0
XMload ibias_load ibias_load 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim pins left open
Rtrim4 TRIM4 0 1meg
Rtrim3 TRIM3 0 1meg
Rtrim2 TRIM2 0 1meg
Rtrim1 TRIM1 0 1meg
Rtrim0 TRIM0 0 1meg

.control
save VREF VDD i(Vibias)
tran 0.1u 1.4m 0 1u uic

* final value and last exit from the 1% band
let vf = VREF[length(VREF) - 1]
let err = abs(VREF - vf) - 0.01*vf
meas tran t_settle when err=0 cross=last
let core = i(Vibias)[length(VREF) - 1]

* figures only from a running core
if (vf gt 0.54) and (vf lt 0.66)
  let settle_us = (t_settle - 1m)*1e6
  if settle_us lt 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
end
let core_na = core*1e9
echo "core_na = $&core_na"

* curves for the plot
set wr_singlescale
wrdata startup_slow_curve.txt VREF VDD
.endc

.end
