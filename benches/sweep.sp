* tagref supply sweep to 0 V and back

.include ../spice/tagref_startup.spice
.include ../spice/tagref_core.spice
.include ../spice/tagref_trim.spice
.include ../spice/tagref_filter.spice

* supply ramps up, settles, sweeps to 0 V in 1 ms and back in 1 ms, then holds
Vsupply supply 0 pwl(0 0 10u {vdd} 300u {vdd} 1300u 0 2300u {vdd})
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
tran 0.02u 2800u 0 0.1u uic

* The lines from here to .endc also run in tests/test_overshoot.py on stand-in waveforms, so they
* must read nothing but time, VREF and i(Vibias).
* settled values before the sweep and at the end
meas tran vf find VREF at=300u
let vf_end = VREF[length(VREF) - 1]
let core = i(Vibias)[length(VREF) - 1]

* highest VREF from the start of the sweep
meas tran peak max VREF from=300u to=2800u

* Give a figure only when the core runs both before and after the sweep, because a core that
* stays off after it shows no overshoot. Otherwise overshoot_mv is printed with no number, as in
* the restart deck.
if (vf gt 0.54) and (vf lt 0.66) and (vf_end gt 0.54) and (vf_end lt 0.66)
  let overshoot_mv = (peak - vf)*1e3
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
