* tagref restart after a rail collapse, a dip, a brown-out and a kick

.include ../spice/tagref_startup.spice
.include ../spice/tagref_core.spice
.include ../spice/tagref_trim.spice
.include ../spice/tagref_filter.spice

* supply collapses to 0 V, dips to 0.9 V, then browns out at 0.7 V for 50 us
Vsupply supply 0 pwl(0 0 10u {vdd} 300u {vdd} 310u 0 330u 0 340u {vdd} 640u {vdd} 650u 0.9 670u 0.9 680u {vdd}
+ 980u {vdd} 990u 0.7 1040u 0.7 1050u {vdd})
Rsupply supply VDD 10

* start-up fed through its own sources
Vstartup_dd VDD startup_dd 0
Vstartup_ss startup_ss 0 0

* kick the core into its zero-current state with the rail up
* Both gate lines are held at their off rails for 20 us with 1 us edges. NG alone at VSS leaves PG
* a few hundred mV below VDD, and the core then restarts on its own residual current.
Vkick kick 0 pwl(0 0 1350u 0 1351u {vdd} 1370u {vdd} 1371u 0)
Vkick_bar kick_bar 0 pwl(0 {vdd} 1350u {vdd} 1351u 0 1370u 0 1371u {vdd})
XMkick_ng NG kick 0 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMkick_pg PG kick_bar VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* leaves as in the top level
Xstartup startup_dd startup_ss PG NG VCN VCP tagref_startup
Xcore VDD 0 VREF IBIAS PG NG VCN VCP T0 T1 T2 T3 T4 T5 tagref_core
Xtrim VDD 0 PG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T0 T1 T2 T3 T4 T5 tagref_trim
Xfilter VREF 0 tagref_filter

* next stage: 0.5 pF of hv gate, no DC path
XMgate 0 VREF 0 0 sg13_hv_nmos w=16u l=10u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* bias output load
Vibias IBIAS ibias_load 0
XMload ibias_load ibias_load 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim pins left open
Rtrim4 TRIM4 0 1meg
Rtrim3 TRIM3 0 1meg
Rtrim2 TRIM2 0 1meg
Rtrim1 TRIM1 0 1meg
Rtrim0 TRIM0 0 1meg

.control
save VREF i(Vibias)
tran 0.02u 1700u 0 0.1u uic

* The lines from here to .endc also run in tests/test_overshoot.py on stand-in waveforms, so they
* must read nothing but time, VREF and i(Vibias).
* settled values before each later dip and at the end
meas tran vf_zero find VREF at=639u
meas tran vf_dip find VREF at=979u
meas tran vf_brownout find VREF at=1349u
let vf_kick = VREF[length(VREF) - 1]

* last exit from the 1% band after each return, other times masked
let inside_zero = (time gt 340e-6)*(time lt 639e-6)
let err_zero = (abs(VREF - vf_zero) - 0.01*vf_zero)*inside_zero + (time le 340e-6) - (time ge 639e-6)
meas tran t_zero when err_zero=0 cross=last
let inside_dip = (time gt 680e-6)*(time lt 979e-6)
let err_dip = (abs(VREF - vf_dip) - 0.01*vf_dip)*inside_dip + (time le 680e-6) - (time ge 979e-6)
meas tran t_dip when err_dip=0 cross=last
let inside_brownout = (time gt 1050e-6)*(time lt 1349e-6)
let err_brownout = (abs(VREF - vf_brownout) - 0.01*vf_brownout)*inside_brownout + (time le 1050e-6) - (time ge 1349e-6)
meas tran t_brownout when err_brownout=0 cross=last
let err_kick = (abs(VREF - vf_kick) - 0.01*vf_kick)*(time gt 1371e-6) + (time le 1371e-6)
meas tran t_kick when err_kick=0 cross=last
let core = i(Vibias)[length(VREF) - 1]

* highest VREF from the start of each case to its settled value
meas tran peak_zero max VREF from=300u to=639u
meas tran peak_dip max VREF from=640u to=979u
meas tran peak_brownout max VREF from=980u to=1349u
meas tran peak_kick max VREF from=1350u to=1700u

* figures only from a running core
* A case without a running core prints overshoot_mv with no number, so that the row fails on it
* instead of passing on the other cases alone.
if (vf_zero gt 0.54) and (vf_zero lt 0.66)
  let settle_zero_us = (t_zero - 340e-6)*1e6
  if settle_zero_us lt 0
    let settle_zero_us = 0
  end
  echo "settle_zero_us = $&settle_zero_us"
  let overshoot_mv = (peak_zero - vf_zero)*1e3
  if overshoot_mv lt 0
    let overshoot_mv = 0
  end
  echo "overshoot_mv = $&overshoot_mv"
else
  echo "overshoot_mv = none"
end
if (vf_dip gt 0.54) and (vf_dip lt 0.66)
  let settle_dip_us = (t_dip - 680e-6)*1e6
  if settle_dip_us lt 0
    let settle_dip_us = 0
  end
  echo "settle_dip_us = $&settle_dip_us"
  let overshoot_mv = (peak_dip - vf_dip)*1e3
  if overshoot_mv lt 0
    let overshoot_mv = 0
  end
  echo "overshoot_mv = $&overshoot_mv"
else
  echo "overshoot_mv = none"
end
if (vf_brownout gt 0.54) and (vf_brownout lt 0.66)
  let settle_brownout_us = (t_brownout - 1050e-6)*1e6
  if settle_brownout_us lt 0
    let settle_brownout_us = 0
  end
  echo "settle_brownout_us = $&settle_brownout_us"
  let overshoot_mv = (peak_brownout - vf_brownout)*1e3
  if overshoot_mv lt 0
    let overshoot_mv = 0
  end
  echo "overshoot_mv = $&overshoot_mv"
else
  echo "overshoot_mv = none"
end
if (vf_kick gt 0.54) and (vf_kick lt 0.66)
  let settle_kick_us = (t_kick - 1371e-6)*1e6
  if settle_kick_us lt 0
    let settle_kick_us = 0
  end
  echo "settle_kick_us = $&settle_kick_us"
  let overshoot_mv = (peak_kick - vf_kick)*1e3
  if overshoot_mv lt 0
    let overshoot_mv = 0
  end
  echo "overshoot_mv = $&overshoot_mv"
else
  echo "overshoot_mv = none"
end
let core_na = core*1e9
echo "core_na = $&core_na"
.endc

.end
