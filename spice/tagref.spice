* tagref top level

.subckt tagref VDD VSS VREF IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Xstartup VDD VSS PG NG VCN VCP tagref_startup
Xcore VDD VSS IBIAS PG NG VCN VCP TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 tagref_core
Xtrim VDD VSS PG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 VREF tagref_trim
Xfilter VREF VSS tagref_filter
.ends tagref
