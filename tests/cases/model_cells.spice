* Small tagref core and trim for the piece tests
.subckt tagref_core VDD VSS VREF IBIAS PG NG vcn vcp T0 T1 T2 T3 T4 T5
XMP2 p2 PG VDD VDD sg13_hv_pmos w=3u l=15u
XMPC2 PG vcp p2 VDD sg13_hv_pmos w=4u l=2u
XMPS ps PG VDD VDD sg13_hv_pmos w=3u l=15u
XMPCS VREF vcp ps VDD sg13_hv_pmos w=4u l=2u
XM1 NG NG VSS VSS sg13_lv_nmos w=5u l=16u
XM2a nr NG n2 VSS sg13_lv_nmos w=5u l=16u
XM2b n2 NG nr VSS sg13_lv_nmos w=5u l=16u
XMLQ VSS NG q VSS sg13_lv_nmos w=1.25u l=16u
XRCh nr rc0 VSS rhigh w=0.5u l=10.8u
XRC1 rc0 rc1 VSS rppd w=0.5u l=75u
XRC2 VSS rc1 VSS rppd
+ w=0.5u l=38.5u
XRSH1 VREF sh1 VSS rhigh w=0.5u l=67.6u
XRS1 sh1 T5 VSS rppd w=0.5u l=75u $ last strip of R_S
XRL16h T5 l16 VSS rhigh w=0.5u l=9.85u
XRL16 l16 T4 VSS rppd w=0.5u l=75u
XRL8 T4 T3 VSS rppd w=0.5u l=75u
XRL4 T3 T2 VSS rppd w=0.5u l=75u
XRL2 T2 T1 VSS rppd w=0.5u l=75u
XRL1 T1 T0 VSS rppd w=0.5u l=75u
XMS VSS g T0 VSS sg13_lv_nmos w=12u l=20u
XRA1 T0 a1 VSS rhigh w=0.5u l=67.6u
XRA2 a1 g VSS rhigh w=0.5u l=67.6u
XRB1 g VSS VSS rhigh w=0.5u l=67.6u
XCM T0 g cap_cmim w=20u l=20u
XRD VSS VSS VSS rppd w=0.5u l=75u
XMD VSS VSS VSS VSS sg13_lv_nmos w=2u l=16u
Cw0 T0 VSS 1f
.ends tagref_core

.subckt tagref_trim VDD VSS PG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T0 T1 T2 T3 T4 T5
XMNS4 sense4 TRIM4 VSS VSS sg13_hv_nmos w=0.3u l=2u
XMS4 T5 gate4 T4 VSS sg13_hv_nmos w=4.5u l=0.45u
XMS3 T4 gate3 T3 VSS sg13_hv_nmos w=8u l=0.45u
XMS2 T2 gate2 T3 VSS sg13_hv_nmos w=16u l=0.45u
XMS1 T2 gate1 T1 VSS sg13_hv_nmos w=32u l=0.45u
XMS0 T1 gate0 T0 VSS sg13_hv_nmos w=64u l=0.45u
.ends tagref_trim
