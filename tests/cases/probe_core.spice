* Small core for the probe and stress tests
.subckt tagref_core VDD VSS VREF IBIAS PG NG vcn vcp T0 T1 T2 T3 T4 T5
XMP1 NG PG VDD VDD sg13_hv_pmos w=3u l=15u
XMP2 PG PG VDD VDD sg13_hv_pmos w=3u l=15u
XM1 NG NG VSS VSS sg13_lv_nmos w=12u l=8u
XM2a PG NG nr VSS sg13_lv_nmos w=12u l=8u
XM2b PG NG nr VSS sg13_lv_nmos w=12u l=8u
XRC nr VSS VSS rppd w=0.5u l=1138u
XMS T0 T0 VSS VSS sg13_lv_nmos w=12u l=20u
.ends tagref_core
.subckt tagref_startup VDD VSS PG NG VCN VCP
XMK PG VSS NG VSS sg13_hv_nmos w=0.3u l=10u
.ends tagref_startup
.subckt tagref VDD VSS VREF IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Xstartup VDD VSS PG NG VCN VCP tagref_startup
Xcore VDD VSS VREF IBIAS PG NG VCN VCP T0 T1 T2 T3 T4 T5 tagref_core
.ends tagref
