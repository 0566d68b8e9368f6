* tagref overshoot after a 10 us and a 1 ms supply ramp

.include ../spice/tagref_startup.spice
.include ../spice/tagref_core.spice
.include ../spice/tagref_trim.spice
.include ../spice/tagref_filter.spice

* supplies through their source impedance, one copy of the macro on each
Vsupply_fast supply_fast 0 pwl(0 0 10u {vdd})
Rsupply_fast supply_fast VDD_fast 10
Vsupply_slow supply_slow 0 pwl(0 0 1m {vdd})
Rsupply_slow supply_slow VDD_slow 10

* start-ups fed through their own sources
Vstartup_dd_fast VDD_fast startup_dd_fast 0
Vstartup_ss_fast startup_ss_fast 0 0
Vstartup_dd_slow VDD_slow startup_dd_slow 0
Vstartup_ss_slow startup_ss_slow 0 0

* leaves as in the top level, 10 us ramp
Xstartup_fast startup_dd_fast startup_ss_fast PG_fast NG_fast VCN_fast VCP_fast tagref_startup
Xcore_fast VDD_fast 0 VREF_fast IBIAS_fast PG_fast NG_fast VCN_fast VCP_fast T0_fast T1_fast T2_fast T3_fast T4_fast T5_fast tagref_core
Xtrim_fast VDD_fast 0 PG_fast TRIM4_fast TRIM3_fast TRIM2_fast TRIM1_fast TRIM0_fast T0_fast T1_fast T2_fast T3_fast T4_fast T5_fast tagref_trim
Xfilter_fast VREF_fast 0 tagref_filter

* leaves as in the top level, 1 ms ramp
Xstartup_slow startup_dd_slow startup_ss_slow PG_slow NG_slow VCN_slow VCP_slow tagref_startup
Xcore_slow VDD_slow 0 VREF_slow IBIAS_slow PG_slow NG_slow VCN_slow VCP_slow T0_slow T1_slow T2_slow T3_slow T4_slow T5_slow tagref_core
Xtrim_slow VDD_slow 0 PG_slow TRIM4_slow TRIM3_slow TRIM2_slow TRIM1_slow TRIM0_slow T0_slow T1_slow T2_slow T3_slow T4_slow T5_slow tagref_trim
Xfilter_slow VREF_slow 0 tagref_filter

* next stages: 0.5 pF of hv gate, no DC path
XMgate_fast 0 VREF_fast 0 0 sg13_hv_nmos w=16u l=10u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMgate_slow 0 VREF_slow 0 0 sg13_hv_nmos w=16u l=10u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* bias output loads
Vibias_fast IBIAS_fast ibias_load_fast 0
XMload_fast ibias_load_fast ibias_load_fast 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vibias_slow IBIAS_slow ibias_load_slow 0
XMload_slow ibias_load_slow ibias_load_slow 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim pins left open
Rtrim4_fast TRIM4_fast 0 1meg
Rtrim3_fast TRIM3_fast 0 1meg
Rtrim2_fast TRIM2_fast 0 1meg
Rtrim1_fast TRIM1_fast 0 1meg
Rtrim0_fast TRIM0_fast 0 1meg
Rtrim4_slow TRIM4_slow 0 1meg
Rtrim3_slow TRIM3_slow 0 1meg
Rtrim2_slow TRIM2_slow 0 1meg
Rtrim1_slow TRIM1_slow 0 1meg
Rtrim0_slow TRIM0_slow 0 1meg

.control
save VREF_fast VREF_slow i(Vibias_fast) i(Vibias_slow)
tran 0.02u 1400u 0 0.1u uic

* The lines from here to .endc also run in tests/test_overshoot.py on stand-in waveforms, so they
* must read nothing but time, VREF_fast, VREF_slow, i(Vibias_fast) and i(Vibias_slow).
* settled values and core currents at the end
let vf_fast = VREF_fast[length(VREF_fast) - 1]
let vf_slow = VREF_slow[length(VREF_slow) - 1]
let core_fast = i(Vibias_fast)[length(VREF_fast) - 1]
let core_slow = i(Vibias_slow)[length(VREF_slow) - 1]

* highest VREF over each start-up
meas tran peak_fast max VREF_fast
meas tran peak_slow max VREF_slow

* figures only from a running core, the 10 us ramp first
* A ramp without a running core prints overshoot_mv with no number, so that the row fails on it
* instead of passing on the other ramp alone.
if (vf_fast gt 0.54) and (vf_fast lt 0.66)
  let overshoot_mv = (peak_fast - vf_fast)*1e3
  if overshoot_mv lt 0
    let overshoot_mv = 0
  end
  echo "overshoot_mv = $&overshoot_mv"
else
  echo "overshoot_mv = none"
end
let core_na = core_fast*1e9
echo "core_na = $&core_na"
if (vf_slow gt 0.54) and (vf_slow lt 0.66)
  let overshoot_mv = (peak_slow - vf_slow)*1e3
  if overshoot_mv lt 0
    let overshoot_mv = 0
  end
  echo "overshoot_mv = $&overshoot_mv"
else
  echo "overshoot_mv = none"
end
let core_na = core_slow*1e9
echo "core_na = $&core_na"
.endc

.end
