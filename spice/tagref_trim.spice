* tagref trim tree

.subckt tagref_trim VDD VSS PG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 VREF

* pull-down bias from the PMOS gate line
XMPB nbias PG VDD VDD sg13_hv_pmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow and long, about 2 nA from the 100 nA line
XMNB1 nbias nbias VSS VSS sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ two units, so each pull-down takes half the bias
XMNB2 nbias nbias VSS VSS sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ second unit

* pin pull-downs, so an open pin reads low
XMND4 TRIM4 nbias VSS VSS sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one unit, about 1 nA from a driven pin
XMND3 TRIM3 nbias VSS VSS sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one unit, about 1 nA from a driven pin
XMND2 TRIM2 nbias VSS VSS sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one unit, about 1 nA from a driven pin
XMND1 TRIM1 nbias VSS VSS sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one unit, about 1 nA from a driven pin
XMND0 TRIM0 nbias VSS VSS sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one unit, about 1 nA from a driven pin

* Input stages
* Each bit drives both gate lines of its tree level from two inverters. sel is the tap bit,
* which follows the pin for bits 0 to 3 and is the inverted pin for bit 4, so that every pin
* low selects tap 16.

* bit 4 input
XMPS4 sense4 PG VDD VDD sg13_hv_pmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 2 nA, drawn only while the pin is high
XMNS4 sense4 TRIM4 VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ trips at 0.4 to 0.6 V, halfway up the pin swing
XMPI4 sel4_n sense4 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long to limit crossing current while the sense node slews
XMNI4 sel4_n sense4 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS
XMPG4 sel4 sel4_n VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static gate drive, speed is no concern
XMNG4 sel4 sel4_n VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS

* bit 3 input
XMPS3 sense3 PG VDD VDD sg13_hv_pmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 2 nA, drawn only while the pin is high
XMNS3 sense3 TRIM3 VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ trips at 0.4 to 0.6 V, halfway up the pin swing
XMPI3 sel3 sense3 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long to limit crossing current while the sense node slews
XMNI3 sel3 sense3 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS
XMPG3 sel3_n sel3 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static gate drive, speed is no concern
XMNG3 sel3_n sel3 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS

* bit 2 input
XMPS2 sense2 PG VDD VDD sg13_hv_pmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 2 nA, drawn only while the pin is high
XMNS2 sense2 TRIM2 VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ trips at 0.4 to 0.6 V, halfway up the pin swing
XMPI2 sel2 sense2 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long to limit crossing current while the sense node slews
XMNI2 sel2 sense2 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS
XMPG2 sel2_n sel2 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static gate drive, speed is no concern
XMNG2 sel2_n sel2 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS

* bit 1 input
XMPS1 sense1 PG VDD VDD sg13_hv_pmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 2 nA, drawn only while the pin is high
XMNS1 sense1 TRIM1 VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ trips at 0.4 to 0.6 V, halfway up the pin swing
XMPI1 sel1 sense1 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long to limit crossing current while the sense node slews
XMNI1 sel1 sense1 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS
XMPG1 sel1_n sel1 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static gate drive, speed is no concern
XMNG1 sel1_n sel1 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS

* bit 0 input
XMPS0 sense0 PG VDD VDD sg13_hv_pmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 2 nA, drawn only while the pin is high
XMNS0 sense0 TRIM0 VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ trips at 0.4 to 0.6 V, halfway up the pin swing
XMPI0 sel0 sense0 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long to limit crossing current while the sense node slews
XMNI0 sel0 sense0 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS
XMPG0 sel0_n sel0 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static gate drive, speed is no concern
XMNG0 sel0_n sel0 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS

* Switch tree
* Level 0 joins pairs of taps and each further level pairs of the nodes below it, the lower
* input on sel_n and the upper one on sel. The switches carry only the load's current, so 1/0.45
* is enough: the path from the top tap adds 0.2 M to 6.0 M of output resistance at slow, 0 C
* and 1.6 V. Each on switch couples its gate line, and so VDD, into the ladder, which sets the
* supply rejection (design notes, section Switch tree and the supply).

* level 0, bit 0
XMT0_0 TAP0 sel0_n l0_0 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_1 TAP1 sel0 l0_0 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_2 TAP2 sel0_n l0_1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_3 TAP3 sel0 l0_1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_4 TAP4 sel0_n l0_2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_5 TAP5 sel0 l0_2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_6 TAP6 sel0_n l0_3 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_7 TAP7 sel0 l0_3 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_8 TAP8 sel0_n l0_4 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_9 TAP9 sel0 l0_4 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_10 TAP10 sel0_n l0_5 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_11 TAP11 sel0 l0_5 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_12 TAP12 sel0_n l0_6 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_13 TAP13 sel0 l0_6 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_14 TAP14 sel0_n l0_7 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_15 TAP15 sel0 l0_7 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_16 TAP16 sel0_n l0_8 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_17 TAP17 sel0 l0_8 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_18 TAP18 sel0_n l0_9 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_19 TAP19 sel0 l0_9 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_20 TAP20 sel0_n l0_10 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_21 TAP21 sel0 l0_10 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_22 TAP22 sel0_n l0_11 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_23 TAP23 sel0 l0_11 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_24 TAP24 sel0_n l0_12 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_25 TAP25 sel0 l0_12 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_26 TAP26 sel0_n l0_13 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_27 TAP27 sel0 l0_13 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_28 TAP28 sel0_n l0_14 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_29 TAP29 sel0 l0_14 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_30 TAP30 sel0_n l0_15 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT0_31 TAP31 sel0 l0_15 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current

* level 1, bit 1
XMT1_0 l0_0 sel1_n l1_0 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT1_1 l0_1 sel1 l1_0 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT1_2 l0_2 sel1_n l1_1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT1_3 l0_3 sel1 l1_1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT1_4 l0_4 sel1_n l1_2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT1_5 l0_5 sel1 l1_2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT1_6 l0_6 sel1_n l1_3 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT1_7 l0_7 sel1 l1_3 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT1_8 l0_8 sel1_n l1_4 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT1_9 l0_9 sel1 l1_4 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT1_10 l0_10 sel1_n l1_5 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT1_11 l0_11 sel1 l1_5 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT1_12 l0_12 sel1_n l1_6 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT1_13 l0_13 sel1 l1_6 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT1_14 l0_14 sel1_n l1_7 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT1_15 l0_15 sel1 l1_7 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current

* level 2, bit 2
XMT2_0 l1_0 sel2_n l2_0 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT2_1 l1_1 sel2 l2_0 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT2_2 l1_2 sel2_n l2_1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT2_3 l1_3 sel2 l2_1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT2_4 l1_4 sel2_n l2_2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT2_5 l1_5 sel2 l2_2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT2_6 l1_6 sel2_n l2_3 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT2_7 l1_7 sel2 l2_3 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current

* level 3, bit 3
XMT3_0 l2_0 sel3_n l3_0 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT3_1 l2_1 sel3 l3_0 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT3_2 l2_2 sel3_n l3_1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT3_3 l2_3 sel3 l3_1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current

* level 4, bit 4
XMT4_0 l3_0 sel4_n VREF VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current
XMT4_1 l3_1 sel4 VREF VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.45, small, carries only the load's current

* estimated wire loads
XCW4 sel4 VSS cparasitic c=5f $ gate line into the tree
XCW4n sel4_n VSS cparasitic c=5f $ gate line into the tree
XCW3 sel3 VSS cparasitic c=5f $ gate line into the tree
XCW3n sel3_n VSS cparasitic c=5f $ gate line into the tree
XCW2 sel2 VSS cparasitic c=5f $ gate line into the tree
XCW2n sel2_n VSS cparasitic c=5f $ gate line into the tree
XCW1 sel1 VSS cparasitic c=5f $ gate line into the tree
XCW1n sel1_n VSS cparasitic c=5f $ gate line into the tree
XCW0 sel0 VSS cparasitic c=5f $ gate line into the tree
XCW0n sel0_n VSS cparasitic c=5f $ gate line into the tree

.ends tagref_trim
