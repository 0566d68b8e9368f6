* tagref start-up

.subckt tagref_startup VDD VSS PG NG

* detect an idle core, PG near VDD, and pull PG into NG
XMSEN X PG VDD VDD sg13_hv_pmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ 1/19 copy, below the leak of XMLKX while PG is within 0.25 V of VDD
XMLKX X VSS VSS VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ off-state leak only, tens of pA at fast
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

.ends tagref_startup
