* tagref core

.subckt tagref_core VDD VSS VREF IBIAS PG NG T0 T1 T2 T3 T4 T5

* PMOS mirror, hv, saturated at 0.2 V; long L keeps the 1:1 copies within 0.5 %
XMP2 p2 PG VDD VDD sg13_hv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP1 p1 PG VDD VDD sg13_hv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPS ps PG VDD VDD sg13_hv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPB pb PG VDD VDD sg13_hv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* PMOS cascodes, wide and short so they need little headroom
XMPC2 PG vcp p2 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC1 NG vcp p1 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPCS VREF vcp ps VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPCB IBIAS vcp pb VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* M1, diode, deep weak inversion, 96 um2 for offset
XM1 NG NG VSS VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* M2, eight units of M1, each its own instance for mismatch
XM2a n2 NG nr VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM2b n2 NG nr VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM2c n2 NG nr VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM2d n2 NG nr VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM2e n2 NG nr VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM2f n2 NG nr VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM2g n2 NG nr VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM2h n2 NG nr VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* NMOS cascode of M2, hv; its density is 1/4.7 of the bias diode's so M2 sits at the VDS of M1
XMNC2a PG vcn n2 VSS sg13_hv_nmos w=2.4u l=2u as=0.82p ad=0.82p ps=5.48u pd=5.48u
XMNC2b PG vcn n2 VSS sg13_hv_nmos w=2.4u l=2u as=0.82p ad=0.82p ps=5.48u pd=5.48u
XMNC2c PG vcn n2 VSS sg13_hv_nmos w=2.4u l=2u as=0.82p ad=0.82p ps=5.48u pd=5.48u
XMNC2d PG vcn n2 VSS sg13_hv_nmos w=2.4u l=2u as=0.82p ad=0.82p ps=5.48u pd=5.48u
XMNC2e PG vcn n2 VSS sg13_hv_nmos w=2.4u l=2u as=0.82p ad=0.82p ps=5.48u pd=5.48u
XMNC2f PG vcn n2 VSS sg13_hv_nmos w=2.4u l=2u as=0.82p ad=0.82p ps=5.48u pd=5.48u
XMNC2g PG vcn n2 VSS sg13_hv_nmos w=2.4u l=2u as=0.82p ad=0.82p ps=5.48u pd=5.48u
XMNC2h PG vcn n2 VSS sg13_hv_nmos w=2.4u l=2u as=0.82p ad=0.82p ps=5.48u pd=5.48u

* R_C, mostly rppd: 31k rhigh + 585k rppd
XRC1 nr rc VSS rhigh w=1u l=21.6u
XRC2 rc VSS VSS rppd w=0.5u l=1138u

* NMOS cascode bias, 25 nA: hv diode on an lv diode at the density of M1
XMPN vcn PG VDD VDD sg13_hv_pmos w=0.75u l=15u as=0.26p ad=0.26p ps=2.18u pd=2.18u
XMNB vcn vcn nb VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLB nb nb VSS VSS sg13_lv_nmos w=3u l=8u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* PMOS cascode bias, 25 nA: weak hv diode pulled by an lv sink under an hv cascode
XMPD vcp vcp VDD VDD sg13_hv_pmos w=1u l=15u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNQ vcp vcn q VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLQ q NG VSS VSS sg13_lv_nmos w=3u l=8u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* R_S fixed part, mostly rhigh: 3.25M rhigh + 170k rppd
XRS1 VREF rs VSS rhigh w=1u l=2350u
XRS2 rs T5 VSS rppd w=0.5u l=20u

* trim ladder in the core's mix, unit 39.5k, 16-8-4-2-1 from the top
XRL16a T5 l16 VSS rhigh w=1u l=22.2u
XRL16b l16 T4 VSS rppd w=0.5u l=1168u
XRL8a T4 l8 VSS rhigh w=1u l=11.04u
XRL8b l8 T3 VSS rppd w=0.5u l=584u
XRL4a T3 l4 VSS rhigh w=1u l=5.46u
XRL4b l4 T2 VSS rppd w=0.5u l=292u
XRL2a T2 l2 VSS rhigh w=1u l=2.67u
XRL2b l2 T1 VSS rppd w=0.5u l=145.8u
XRL1a T1 l1 VSS rhigh w=1u l=1.28u
XRL1b l1 T0 VSS rppd w=0.5u l=72.8u

* M_S, summing diode, long L to narrow the threshold spread
XMS T0 T0 VSS VSS sg13_lv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* estimated wire loads
XCW1 PG VSS cparasitic c=20f
XCW2 NG VSS cparasitic c=20f
XCW3 vcp VSS cparasitic c=10f
XCW4 vcn VSS cparasitic c=10f
XCW5 VREF VSS cparasitic c=30f

.ends tagref_core
