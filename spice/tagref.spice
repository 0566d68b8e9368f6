* tagref top level

.subckt tagref VDD VSS VREF IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Xstartup VDD VSS PG NG VCN VCP tagref_startup
Xcore VDD VSS VREF IBIAS PG NG VCN VCP T0 T1 T2 T3 T4 T5 tagref_core
Xtrim VDD VSS PG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T0 T1 T2 T3 T4 T5 tagref_trim
Xfilter VREF VSS tagref_filter
.ends tagref
