* Small tagref core and trim for the piece tests
.subckt tagref_core VDD VSS IBIAS PG NG vcn vcp TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
XMP2 p2 PG VDD VDD sg13_hv_pmos w=3u l=15u
XMPC2 PG vcp p2 VDD sg13_hv_pmos w=4u l=2u
XMPS ps PG VDD VDD sg13_hv_pmos w=3u l=15u
XMPCS TAP31 vcp ps VDD sg13_hv_pmos w=4u l=2u
XM1 NG NG VSS VSS sg13_lv_nmos w=5u l=16u
XM2a nr NG n2 VSS sg13_lv_nmos w=5u l=16u
XM2b n2 NG nr VSS sg13_lv_nmos w=5u l=16u
XMLQ VSS NG q VSS sg13_lv_nmos w=1.25u l=16u
XRCh nr rc0 VSS rhigh w=0.5u l=10.8u
XRC1 rc0 rc1 VSS rppd w=0.5u l=75u
XRC2 VSS rc1 VSS rppd
+ w=0.5u l=38.5u
XRSH1 TAP0 sh1 VSS rhigh w=0.5u l=67.6u
XRS1 sh1 elem VSS rppd w=0.5u l=75u $ last strip of R_S
XRU1h TAP0 u1 VSS rhigh w=0.5u l=0.52u
XRU1 u1 TAP1 VSS rppd w=0.5u l=75u
XRU2 TAP2 TAP1 VSS rppd w=0.5u l=75u
XRU3 TAP2 TAP3 VSS rppd w=0.5u l=75u
XRU4 TAP3 TAP4 VSS rppd w=0.5u l=75u
XRU5 TAP4 TAP5 VSS rppd w=0.5u l=75u
XRU6 TAP5 TAP6 VSS rppd w=0.5u l=75u
XRU7 TAP6 TAP7 VSS rppd w=0.5u l=75u
XRU8 TAP7 TAP8 VSS rppd w=0.5u l=75u
XRU9 TAP8 TAP9 VSS rppd w=0.5u l=75u
XRU10 TAP9 TAP10 VSS rppd w=0.5u l=75u
XRU11 TAP10 TAP11 VSS rppd w=0.5u l=75u
XRU12 TAP11 TAP12 VSS rppd w=0.5u l=75u
XRU13 TAP12 TAP13 VSS rppd w=0.5u l=75u
XRU14 TAP13 TAP14 VSS rppd w=0.5u l=75u
XRU15 TAP14 TAP15 VSS rppd w=0.5u l=75u
XRU16 TAP15 TAP16 VSS rppd w=0.5u l=75u
XRU17 TAP16 TAP17 VSS rppd w=0.5u l=75u
XRU18 TAP17 TAP18 VSS rppd w=0.5u l=75u
XRU19 TAP18 TAP19 VSS rppd w=0.5u l=75u
XRU20 TAP19 TAP20 VSS rppd w=0.5u l=75u
XRU21 TAP20 TAP21 VSS rppd w=0.5u l=75u
XRU22 TAP21 TAP22 VSS rppd w=0.5u l=75u
XRU23 TAP22 TAP23 VSS rppd w=0.5u l=75u
XRU24 TAP23 TAP24 VSS rppd w=0.5u l=75u
XRU25 TAP24 TAP25 VSS rppd w=0.5u l=75u
XRU26 TAP25 TAP26 VSS rppd w=0.5u l=75u
XRU27 TAP26 TAP27 VSS rppd w=0.5u l=75u
XRU28 TAP27 TAP28 VSS rppd w=0.5u l=75u
XRU29 TAP28 TAP29 VSS rppd w=0.5u l=75u
XRU30 TAP29 TAP30 VSS rppd w=0.5u l=75u
XRU31 TAP30 TAP31 VSS rppd w=0.5u l=75u
XMS VSS g elem VSS sg13_lv_nmos w=12u l=20u
XRA1 elem a1 VSS rhigh w=0.5u l=67.6u
XRA2 a1 g VSS rhigh w=0.5u l=67.6u
XRB1 g VSS VSS rhigh w=0.5u l=67.6u
XCM elem g cap_cmim w=20u l=20u
XRD VSS VSS VSS rppd w=0.5u l=75u
XMD VSS VSS VSS VSS sg13_lv_nmos w=2u l=16u
Cw0 elem VSS 1f
.ends tagref_core

.subckt tagref_trim VDD VSS PG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 VREF
XMNS4 sense4 TRIM4 VSS VSS sg13_hv_nmos w=0.3u l=2u
XMNI4 sel4_n sense4 VSS VSS sg13_hv_nmos w=0.3u l=5u
XMT0_0 TAP0 sel0_n l0_0 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_1 TAP1 sel0 l0_0 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_2 TAP2 sel0_n l0_1 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_3 TAP3 sel0 l0_1 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_4 TAP4 sel0_n l0_2 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_5 TAP5 sel0 l0_2 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_6 TAP6 sel0_n l0_3 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_7 TAP7 sel0 l0_3 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_8 TAP8 sel0_n l0_4 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_9 TAP9 sel0 l0_4 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_10 TAP10 sel0_n l0_5 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_11 TAP11 sel0 l0_5 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_12 TAP12 sel0_n l0_6 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_13 TAP13 sel0 l0_6 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_14 TAP14 sel0_n l0_7 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_15 TAP15 sel0 l0_7 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_16 TAP16 sel0_n l0_8 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_17 TAP17 sel0 l0_8 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_18 TAP18 sel0_n l0_9 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_19 TAP19 sel0 l0_9 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_20 TAP20 sel0_n l0_10 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_21 TAP21 sel0 l0_10 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_22 TAP22 sel0_n l0_11 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_23 TAP23 sel0 l0_11 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_24 TAP24 sel0_n l0_12 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_25 TAP25 sel0 l0_12 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_26 TAP26 sel0_n l0_13 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_27 TAP27 sel0 l0_13 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_28 TAP28 sel0_n l0_14 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_29 TAP29 sel0 l0_14 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_30 TAP30 sel0_n l0_15 VSS sg13_hv_nmos w=1u l=0.45u
XMT0_31 TAP31 sel0 l0_15 VSS sg13_hv_nmos w=1u l=0.45u
XMT1_0 l0_0 sel1_n l1_0 VSS sg13_hv_nmos w=1u l=0.45u
XMT1_1 l0_1 sel1 l1_0 VSS sg13_hv_nmos w=1u l=0.45u
XMT1_2 l0_2 sel1_n l1_1 VSS sg13_hv_nmos w=1u l=0.45u
XMT1_3 l0_3 sel1 l1_1 VSS sg13_hv_nmos w=1u l=0.45u
XMT1_4 l0_4 sel1_n l1_2 VSS sg13_hv_nmos w=1u l=0.45u
XMT1_5 l0_5 sel1 l1_2 VSS sg13_hv_nmos w=1u l=0.45u
XMT1_6 l0_6 sel1_n l1_3 VSS sg13_hv_nmos w=1u l=0.45u
XMT1_7 l0_7 sel1 l1_3 VSS sg13_hv_nmos w=1u l=0.45u
XMT1_8 l0_8 sel1_n l1_4 VSS sg13_hv_nmos w=1u l=0.45u
XMT1_9 l0_9 sel1 l1_4 VSS sg13_hv_nmos w=1u l=0.45u
XMT1_10 l0_10 sel1_n l1_5 VSS sg13_hv_nmos w=1u l=0.45u
XMT1_11 l0_11 sel1 l1_5 VSS sg13_hv_nmos w=1u l=0.45u
XMT1_12 l0_12 sel1_n l1_6 VSS sg13_hv_nmos w=1u l=0.45u
XMT1_13 l0_13 sel1 l1_6 VSS sg13_hv_nmos w=1u l=0.45u
XMT1_14 l0_14 sel1_n l1_7 VSS sg13_hv_nmos w=1u l=0.45u
XMT1_15 l0_15 sel1 l1_7 VSS sg13_hv_nmos w=1u l=0.45u
XMT2_0 l1_0 sel2_n l2_0 VSS sg13_hv_nmos w=1u l=0.45u
XMT2_1 l1_1 sel2 l2_0 VSS sg13_hv_nmos w=1u l=0.45u
XMT2_2 l1_2 sel2_n l2_1 VSS sg13_hv_nmos w=1u l=0.45u
XMT2_3 l1_3 sel2 l2_1 VSS sg13_hv_nmos w=1u l=0.45u
XMT2_4 l1_4 sel2_n l2_2 VSS sg13_hv_nmos w=1u l=0.45u
XMT2_5 l1_5 sel2 l2_2 VSS sg13_hv_nmos w=1u l=0.45u
XMT2_6 l1_6 sel2_n l2_3 VSS sg13_hv_nmos w=1u l=0.45u
XMT2_7 l1_7 sel2 l2_3 VSS sg13_hv_nmos w=1u l=0.45u
XMT3_0 l2_0 sel3_n l3_0 VSS sg13_hv_nmos w=1u l=0.45u
XMT3_1 l2_1 sel3 l3_0 VSS sg13_hv_nmos w=1u l=0.45u
XMT3_2 l2_2 sel3_n l3_1 VSS sg13_hv_nmos w=1u l=0.45u
XMT3_3 l2_3 sel3 l3_1 VSS sg13_hv_nmos w=1u l=0.45u
XMT4_0 l3_0 sel4_n VREF VSS sg13_hv_nmos w=1u l=0.45u
XMT4_1 l3_1 sel4 VREF VSS sg13_hv_nmos w=1u l=0.45u
.ends tagref_trim
