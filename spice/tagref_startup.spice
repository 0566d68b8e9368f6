* tagref start-up

.subckt tagref_startup VDD VSS PG NG

* detect an idle core, PG near VDD, and pull PG into NG
XMSEN X PG VDD VDD sg13_hv_pmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ 1/27 copy, nA that hold X at VDD against XMPDX's leak while the core runs
XMPDX X Z VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide and short, 9 nA at Z = 0.3 V at fast, 8 pA with Z at VSS
XMIPX Y X VDD VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong pull-up, high trip re-arms after a dip
XMINX Y X VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ weak against XMIPX
XMINJ PG Y NG VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ uA pulse, enough to drag PG down at once

* detect a stalled core, PG near VSS with the cascodes off
XMPW1 W1 PG VDD VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ five in series copy 1/200 of the core
XMPW2 W2 PG W1 VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMPW1
XMPW3 W3 PG W2 VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMPW1
XMPW4 W4 PG W3 VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMPW1
XMPW5 W PG W4 VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMPW1
XMSN W PG VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ trips near PG = 0.5 V at slow
XMIPW WB W VDD VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ plain inverter
XMINW WB W VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ plain inverter

* push current into NG while stalled
XMPUSH NG WB VDD VDD sg13_hv_pmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ 100 nA at slow, 570 nA at fast

* drive the idle detector's pull-down
* While the core runs, XMHZ holds Z at VSS and XMDMP carries the refill current of R. When NG falls
* by its running VGS (0.13 V at fast, 0.22 V at slow), XMDMP conducts 20 to 1000 times more and
* moves R's charge onto Z at once, so re-arming follows the core's own gate line, not a leakage.
XMHZ Z NG VSS VSS sg13_lv_nmos w=0.3u l=32u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ 1/33 copy of M1, 3 nA against XMDMP's 0.3 nA, leaks 0.35 nA at fast with NG at VSS
XMDMP Z NG R VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ body at VDD, the body effect keeps R near 1 V at every corner

* refill R while the core runs
XMRF1 R1 PG VDD VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ ten in series copy 1/400 of the core, about 0.3 nA at fast, and refill R after a restart
XMRF2 R2 PG R1 VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMRF1
XMRF3 R3 PG R2 VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMRF1
XMRF4 R4 PG R3 VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMRF1
XMRF5 R5 PG R4 VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMRF1
XMRF6 R6 PG R5 VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMRF1
XMRF7 R7 PG R6 VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMRF1
XMRF8 R8 PG R7 VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMRF1
XMRF9 R9 PG R8 VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMRF1
XMRF10 R PG R9 VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMRF1
XCR R VSS cap_cmim w=7u l=7u $ 75 fF against Z's 8 fF, so a 0.1 V drop of R lifts Z by about 1 V

* hold R up while the core is off
* Gate tunnelling through three lv PMOS, about 0.7 pA at slow and 0.1 nA at fast, is the only
* current that the start-up needs with no bias. Three in series keep each under 1.0 V at 3.0 V.
XMTN1 VDD S1 VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 um2, tunnelling current only
XMTN2 S1 S2 S1 S1 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMTN1, own n-well
XMTN3 S2 R S2 S2 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMTN1, own n-well

* hold the power-up state during fast ramps
XCX X VSS cap_cmim w=7u l=7u $ X starts low
XCY Y VDD cap_cmim w=7u l=7u $ Y follows VDD
XCW W VDD cap_cmim w=7u l=7u $ W follows VDD
XCWB WB VSS cap_cmim w=7u l=7u $ WB starts low

* estimated wire loads
XLX X VSS cparasitic c=2f $ short local wire
XLY Y VSS cparasitic c=2f $ short local wire
XLW W VSS cparasitic c=2f $ short local wire
XLWB WB VSS cparasitic c=2f $ short local wire
XLZ Z VSS cparasitic c=2f $ short local wire
XLR R VSS cparasitic c=2f $ short local wire

.ends tagref_startup
