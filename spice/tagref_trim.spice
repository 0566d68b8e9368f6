* tagref trim switches

.subckt tagref_trim VDD VSS PG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T0 T1 T2 T3 T4 T5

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

* bit 4 input, switch on while the pin is high
XMPS4 sense4 PG VDD VDD sg13_hv_pmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 2 nA, drawn only while the pin is high
XMNS4 sense4 TRIM4 VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ trips at 0.4 to 0.6 V, halfway up the pin swing
XMPI4 gate4 sense4 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long to limit crossing current while the sense node slews
XMNI4 gate4 sense4 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS

* bit 3 input, switch on while the pin is low
XMPS3 sense3 PG VDD VDD sg13_hv_pmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 2 nA, drawn only while the pin is high
XMNS3 sense3 TRIM3 VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ trips at 0.4 to 0.6 V, halfway up the pin swing
XMPI3 high3 sense3 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long to limit crossing current while the sense node slews
XMNI3 high3 sense3 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS
XMPG3 gate3 high3 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static gate drive, speed is no concern
XMNG3 gate3 high3 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS

* bit 2 input
XMPS2 sense2 PG VDD VDD sg13_hv_pmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 2 nA, drawn only while the pin is high
XMNS2 sense2 TRIM2 VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ trips at 0.4 to 0.6 V, halfway up the pin swing
XMPI2 high2 sense2 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long to limit crossing current while the sense node slews
XMNI2 high2 sense2 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS
XMPG2 gate2 high2 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static gate drive, speed is no concern
XMNG2 gate2 high2 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS

* bit 1 input
XMPS1 sense1 PG VDD VDD sg13_hv_pmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 2 nA, drawn only while the pin is high
XMNS1 sense1 TRIM1 VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ trips at 0.4 to 0.6 V, halfway up the pin swing
XMPI1 high1 sense1 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long to limit crossing current while the sense node slews
XMNI1 high1 sense1 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS
XMPG1 gate1 high1 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static gate drive, speed is no concern
XMNG1 gate1 high1 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS

* bit 0 input
XMPS0 sense0 PG VDD VDD sg13_hv_pmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 2 nA, drawn only while the pin is high
XMNS0 sense0 TRIM0 VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ trips at 0.4 to 0.6 V, halfway up the pin swing
XMPI0 high0 sense0 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long to limit crossing current while the sense node slews
XMNI0 high0 sense0 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS
XMPG0 gate0 high0 VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static gate drive, speed is no concern
XMNG0 gate0 high0 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its PMOS

* ladder switches, on-resistance 0.21 to 0.23% of the segment at slow, 0 C, 1.6 V with T0 at 0.35 V
XMS4 T5 gate4 T4 VSS sg13_hv_nmos w=4.5u l=0.45u as=1.53p ad=1.53p ps=9.68u pd=9.68u $ over binary, its source sits up to 60 mV higher
XMS3 T4 gate3 T3 VSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ binary with bit 0
XMS2 T3 gate2 T2 VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ binary with bit 0
XMS1 T2 gate1 T1 VSS sg13_hv_nmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ binary with bit 0
XMS0 T1 gate0 T0 VSS sg13_hv_nmos w=64u l=0.45u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ 84 ohm against the 39.5k unit at worst

* estimated wire loads
XCW4 gate4 VSS cparasitic c=5f $ gate line to the ladder
XCW3 gate3 VSS cparasitic c=5f $ gate line to the ladder
XCW2 gate2 VSS cparasitic c=5f $ gate line to the ladder
XCW1 gate1 VSS cparasitic c=5f $ gate line to the ladder
XCW0 gate0 VSS cparasitic c=5f $ gate line to the ladder

.ends tagref_trim
