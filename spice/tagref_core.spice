* tagref core

.subckt tagref_core VDD VSS VREF IBIAS PG NG T0 T1 T2 T3 T4 T5

* PMOS mirror
XMP2 p2 PG VDD VDD sg13_hv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ diode side, 3/15 keeps the four copies within 0.5 %
XMP1 p1 PG VDD VDD sg13_hv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ copy into M1, as XMP2
XMPS ps PG VDD VDD sg13_hv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ copy into the summing branch, as XMP2
XMPB pb PG VDD VDD sg13_hv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ copy to the IBIAS pin, as XMP2

* PMOS cascodes
XMPC2 PG vcp p2 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4/2, about 0.2 V less VSG than the mirror, so it saturates at 1.6 V
XMPC1 NG vcp p1 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMPC2
XMPCS VREF vcp ps VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMPC2, holds VREF off the mirror device
XMPCB IBIAS vcp pb VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMPC2, IBIAS compliance to VDD - 0.5 V

* Core pair
XM1 NG NG VSS VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 12/8, 96 um2 for low offset, deep weak inversion at 100 nA

XM2a n2 NG nr VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one of eight units of M1, its own mismatch draw
XM2b n2 NG nr VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one of eight units of M1, its own mismatch draw
XM2c n2 NG nr VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one of eight units of M1, its own mismatch draw
XM2d n2 NG nr VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one of eight units of M1, its own mismatch draw
XM2e n2 NG nr VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one of eight units of M1, its own mismatch draw
XM2f n2 NG nr VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one of eight units of M1, its own mismatch draw
XM2g n2 NG nr VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one of eight units of M1, its own mismatch draw
XM2h n2 NG nr VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one of eight units of M1, its own mismatch draw

* NMOS cascodes of M2
XMNC2a PG vcn n2 VSS sg13_hv_nmos w=2.4u l=2u as=0.82p ad=0.82p ps=5.48u pd=5.48u $ one of eight, 2.4/2 puts n2 near NG so M2 sees the VDS of M1
XMNC2b PG vcn n2 VSS sg13_hv_nmos w=2.4u l=2u as=0.82p ad=0.82p ps=5.48u pd=5.48u $ one of eight, 2.4/2 puts n2 near NG so M2 sees the VDS of M1
XMNC2c PG vcn n2 VSS sg13_hv_nmos w=2.4u l=2u as=0.82p ad=0.82p ps=5.48u pd=5.48u $ one of eight, 2.4/2 puts n2 near NG so M2 sees the VDS of M1
XMNC2d PG vcn n2 VSS sg13_hv_nmos w=2.4u l=2u as=0.82p ad=0.82p ps=5.48u pd=5.48u $ one of eight, 2.4/2 puts n2 near NG so M2 sees the VDS of M1
XMNC2e PG vcn n2 VSS sg13_hv_nmos w=2.4u l=2u as=0.82p ad=0.82p ps=5.48u pd=5.48u $ one of eight, 2.4/2 puts n2 near NG so M2 sees the VDS of M1
XMNC2f PG vcn n2 VSS sg13_hv_nmos w=2.4u l=2u as=0.82p ad=0.82p ps=5.48u pd=5.48u $ one of eight, 2.4/2 puts n2 near NG so M2 sees the VDS of M1
XMNC2g PG vcn n2 VSS sg13_hv_nmos w=2.4u l=2u as=0.82p ad=0.82p ps=5.48u pd=5.48u $ one of eight, 2.4/2 puts n2 near NG so M2 sees the VDS of M1
XMNC2h PG vcn n2 VSS sg13_hv_nmos w=2.4u l=2u as=0.82p ad=0.82p ps=5.48u pd=5.48u $ one of eight, 2.4/2 puts n2 near NG so M2 sees the VDS of M1

* Core resistor
* R_C = 615k sets I = U_T ln 8 / R_C near 100 nA. Keeping it mostly rppd holds the bias current
* inside its limits over the resistor corners.
XRC1 nr rc VSS rhigh w=1u l=21.6u $ 30.6k rhigh, 5 % of R_C
XRC2 rc VSS VSS rppd w=0.5u l=1138u $ 585k rppd, the rest of R_C

* NMOS cascode bias
XMPN vcn PG VDD VDD sg13_hv_pmos w=0.75u l=15u as=0.26p ad=0.26p ps=2.18u pd=2.18u $ 0.75/15, a quarter copy for 25 nA
XMNB vcn vcn nb VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/2 hv diode, gives vcn one hv VGS above nb
XMLB nb nb VSS VSS sg13_lv_nmos w=3u l=8u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3/8, M1 density at 25 nA

* PMOS cascode bias
* Its own branch, so that each mirror device keeps 0.19 V of VDS at slow, 1.6 V and 0 C.
XMPD vcp vcp VDD VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ 0.3/60 diode at 25 nA, vcp about 0.14 V below PG
XMNQ vcp vcn q VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/2 hv cascode, keeps XMLQ at low VDS
XMLQ q NG VSS VSS sg13_lv_nmos w=3u l=8u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3/8, a quarter of M1 for 25 nA

* Summing resistor
* R_S is nearly all rhigh and R_C nearly all rppd, so R_S/R_C falls by about 2 000 ppm/K and
* nulls the first-order TC of VREF near 35 C.
XRS1 VREF rs VSS rhigh w=1u l=2836u $ 4.02M rhigh, sets VREF = 0.600 V at the centre code
XRS2 rs T5 VSS rppd w=0.5u l=20u $ 10k rppd trim of the mix

* Trim ladder
* Units of 40.5k in the core's own mix, so the 3.9 mV step is a resistor ratio times U_T ln 8.
XRL16a T5 l16 VSS rhigh w=1u l=22.76u $ rhigh part of the 16-unit segment, core mix
XRL16b l16 T4 VSS rppd w=0.5u l=1197u $ rppd part of the 16-unit segment
XRL8a T4 l8 VSS rhigh w=1u l=11.32u $ rhigh part of the 8-unit segment
XRL8b l8 T3 VSS rppd w=0.5u l=598.6u $ rppd part of the 8-unit segment
XRL4a T3 l4 VSS rhigh w=1u l=5.6u $ rhigh part of the 4-unit segment
XRL4b l4 T2 VSS rppd w=0.5u l=299.3u $ rppd part of the 4-unit segment
XRL2a T2 l2 VSS rhigh w=1u l=2.74u $ rhigh part of the 2-unit segment
XRL2b l2 T1 VSS rppd w=0.5u l=149.4u $ rppd part of the 2-unit segment
XRL1a T1 l1 VSS rhigh w=1u l=1.31u $ rhigh part of the 1-unit segment
XRL1b l1 T0 VSS rppd w=0.5u l=74.6u $ rppd part of the 1-unit segment

* Summing diode
XMS T0 T0 VSS VSS sg13_lv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 12/20, long L for a narrow threshold spread, VGS about 0.13 V

* Estimated wire loads
XCW1 PG VSS cparasitic c=20f $ PG gate line across the mirrors
XCW2 NG VSS cparasitic c=20f $ NG gate line across M1 and M2
XCW3 vcp VSS cparasitic c=10f $ vcp line to the cascodes
XCW4 vcn VSS cparasitic c=10f $ vcn line to the cascodes
XCW5 VREF VSS cparasitic c=30f $ VREF wire to the pin

.ends tagref_core
