* tagref brown-out sweep

.include ../spice/tagref_startup.spice
.include ../spice/tagref_core.spice
.include ../spice/tagref_trim.spice
.include ../spice/tagref_filter.spice

* supply ramps up, then dips to the depth set by Vdepth for 50 us with 10 us edges
Vdepth depth 0 0
Vramp ramp 0 pwl(0 0 10u 1)
Vdip dip 0 pwl(0 0 300u 0 310u 1 360u 1 370u 0)
Bsupply supply 0 v = {vdd}*v(ramp) - ({vdd} - v(depth))*v(dip)
Rsupply supply VDD 10

* start-up fed through its own sources
Vstartup_dd VDD startup_dd 0
Vstartup_ss startup_ss 0 0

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
set stopped = 0
set worst_us = 0
set worst_depth = none
foreach depth 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
  alter vdepth dc = $depth
  tran 0.02u 700u 0 0.1u uic

  * a run that stopped ends before 700 us
  let tend = time[length(time) - 1]
  if tend lt 699.999e-6
    echo "depth $depth V: stopped at $&tend s"
    let count = $stopped + 1
    set stopped = "$&count"
  else
    * values before the dip and at the end
    meas tran vpre find VREF at=299u
    let vf = VREF[length(VREF) - 1]
    let core_na = i(Vibias)[length(VREF) - 1]*1e9

    * last exit from the 1% band after the return at 370 us
    let err = (abs(VREF - vf) - 0.01*vf)*(time gt 370e-6) + (time le 370e-6)
    meas tran t_back when err=0 cross=last
    let settle_us = (t_back - 370e-6)*1e6
    if settle_us lt 0
      let settle_us = 0
    end
    echo "depth $depth V: completed, VREF $&vpre V before and $&vf V after, core $&core_na nA, settled in $&settle_us us"
    if settle_us gt $worst_us
      set worst_us = "$&settle_us"
      set worst_depth = $depth
    end
  end
end

* summary of the sweep
echo "stopped_runs = $stopped"
echo "worst_settle_us = $worst_us"
echo "worst depth $worst_depth V"
.endc

.end
