* Small core for the probe and stress tests
.subckt tagref_core VDD VSS IBIAS PG NG vcn vcp TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
XMP1 NG PG VDD VDD sg13_hv_pmos w=3u l=15u
XMP2 PG PG VDD VDD sg13_hv_pmos w=3u l=15u
XM1 NG NG VSS VSS sg13_lv_nmos w=12u l=8u
XM2a PG NG nr VSS sg13_lv_nmos w=12u l=8u
XM2b PG NG nr VSS sg13_lv_nmos w=12u l=8u
XRC nr VSS VSS rppd w=0.5u l=1138u
XMS elem elem VSS VSS sg13_lv_nmos w=12u l=20u
.ends tagref_core
.subckt tagref_startup VDD VSS PG NG VCN VCP
XMK PG VSS NG VSS sg13_hv_nmos w=0.3u l=10u
.ends tagref_startup
.subckt tagref VDD VSS VREF IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Xstartup VDD VSS PG NG VCN VCP tagref_startup
Xcore VDD VSS IBIAS PG NG VCN VCP TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 tagref_core
.ends tagref
