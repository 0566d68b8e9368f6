* tagref core

.subckt tagref_core VDD VSS VREF IBIAS PG NG T0 T1 T2 T3 T4 T5

* PMOS mirror
* hv devices on the rail side, long L so that the 1:1 copies match within 0.5 %
XMP2 p2 PG VDD VDD sg13_hv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP1 p1 PG VDD VDD sg13_hv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPS ps PG VDD VDD sg13_hv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPB pb PG VDD VDD sg13_hv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* PMOS cascodes
* wide and short, so each needs about 0.2 V less VSG than its mirror device
XMPC2 PG vcp p2 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC1 NG vcp p1 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPCS VREF vcp ps VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPCB IBIAS vcp pb VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Core pair
* M1 is a diode in deep weak inversion, 96 um2 so that its offset stays small
XM1 NG NG VSS VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* M2 is eight units of M1, each its own instance so that each draws its own mismatch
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

* R_C = 615k, 5 % rhigh by value: 30.6k rhigh + 585k rppd, so that I = U_T ln 8 / R_C = 100 nA
* and the bias current stays within its limits over the rppd corners
XRC1 nr rc VSS rhigh w=1u l=21.6u
XRC2 rc VSS VSS rppd w=0.5u l=1138u

* NMOS cascode bias
* 25 nA, an hv diode on an lv diode at the density of M1, so M2 sits near the VDS of M1
XMPN vcn PG VDD VDD sg13_hv_pmos w=0.75u l=15u as=0.26p ad=0.26p ps=2.18u pd=2.18u
XMNB vcn vcn nb VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLB nb nb VSS VSS sg13_lv_nmos w=3u l=8u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* PMOS cascode bias
* 25 nA through a narrow, long hv diode, so that vcp sits about 0.1 V below PG
* and the mirror devices keep 0.2 V of VDS at slow, 1.6 V
XMPD vcp vcp VDD VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMNQ vcp vcn q VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLQ q NG VSS VSS sg13_lv_nmos w=3u l=8u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Summing resistor
* R_S fixed part is 4.02M rhigh and 10k rppd, nearly all rhigh, so that R_S/R_C falls
* by 2 300 ppm/K and nulls the first-order TC near 35 C; its length sets VREF = 0.600 V at the centre code
XRS1 VREF rs VSS rhigh w=1u l=2836u
XRS2 rs T5 VSS rppd w=0.5u l=20u

* Trim ladder
* the core's own mix, unit 40.5k for a 3.94 mV step at the 97 nA that the core carries at 27 C, segments of 16, 8, 4, 2 and 1 from the top
XRL16a T5 l16 VSS rhigh w=1u l=22.76u
XRL16b l16 T4 VSS rppd w=0.5u l=1197u
XRL8a T4 l8 VSS rhigh w=1u l=11.32u
XRL8b l8 T3 VSS rppd w=0.5u l=598.6u
XRL4a T3 l4 VSS rhigh w=1u l=5.6u
XRL4b l4 T2 VSS rppd w=0.5u l=299.3u
XRL2a T2 l2 VSS rhigh w=1u l=2.74u
XRL2b l2 T1 VSS rppd w=0.5u l=149.4u
XRL1a T1 l1 VSS rhigh w=1u l=1.31u
XRL1b l1 T0 VSS rppd w=0.5u l=74.6u

* Summing diode
* long L to narrow the threshold spread, W/L 0.6 for VGS about 0.12 V at 100 nA
XMS T0 T0 VSS VSS sg13_lv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* Estimated wire loads
XCW1 PG VSS cparasitic c=20f
XCW2 NG VSS cparasitic c=20f
XCW3 vcp VSS cparasitic c=10f
XCW4 vcn VSS cparasitic c=10f
XCW5 VREF VSS cparasitic c=30f

.ends tagref_core
