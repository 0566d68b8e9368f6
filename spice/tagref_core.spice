* tagref core

.subckt tagref_core VDD VSS VREF IBIAS PG NG vcn vcp T0 T1 T2 T3 T4 T5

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
XM1 NG NG VSS VSS sg13_lv_nmos w=5u l=16u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 5/16, 80 um2 for low offset, and VGS high enough that M1 saturates at 70 C

XM2a n2 NG nr VSS sg13_lv_nmos w=5u l=16u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one of eight units of M1, its own mismatch draw
XM2b n2 NG nr VSS sg13_lv_nmos w=5u l=16u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one of eight units of M1, its own mismatch draw
XM2c n2 NG nr VSS sg13_lv_nmos w=5u l=16u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one of eight units of M1, its own mismatch draw
XM2d n2 NG nr VSS sg13_lv_nmos w=5u l=16u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one of eight units of M1, its own mismatch draw
XM2e n2 NG nr VSS sg13_lv_nmos w=5u l=16u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one of eight units of M1, its own mismatch draw
XM2f n2 NG nr VSS sg13_lv_nmos w=5u l=16u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one of eight units of M1, its own mismatch draw
XM2g n2 NG nr VSS sg13_lv_nmos w=5u l=16u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one of eight units of M1, its own mismatch draw
XM2h n2 NG nr VSS sg13_lv_nmos w=5u l=16u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one of eight units of M1, its own mismatch draw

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
* R_C is rppd unit strips with an rhigh head of 5 % by value, so that the bias current follows
* rppd's narrower corners. The strips are the ladder's own units.
XRCh nr rc0 VSS rhigh w=0.5u l=10.8u $ 35 k head, 5 % of R_C
XRC1 rc0 rc1 VSS rppd w=0.5u l=75u $ unit strip, 38.2 k
XRC2 rc1 rc2 VSS rppd w=0.5u l=75u $ unit strip, 38.2 k
XRC3 rc2 rc3 VSS rppd w=0.5u l=75u $ unit strip, 38.2 k
XRC4 rc3 rc4 VSS rppd w=0.5u l=75u $ unit strip, 38.2 k
XRC5 rc4 rc5 VSS rppd w=0.5u l=75u $ unit strip, 38.2 k
XRC6 rc5 rc6 VSS rppd w=0.5u l=75u $ unit strip, 38.2 k
XRC7 rc6 rc7 VSS rppd w=0.5u l=75u $ unit strip, 38.2 k
XRC8 rc7 rc8 VSS rppd w=0.5u l=75u $ unit strip, 38.2 k
XRC9 rc8 rc9 VSS rppd w=0.5u l=75u $ unit strip, 38.2 k
XRC10 rc9 rc10 VSS rppd w=0.5u l=75u $ unit strip, 38.2 k
XRC11 rc10 rc11 VSS rppd w=0.5u l=75u $ unit strip, 38.2 k
XRC12 rc11 rc12 VSS rppd w=0.5u l=75u $ unit strip, 38.2 k
XRC13 rc12 rc13 VSS rppd w=0.5u l=75u $ unit strip, 38.2 k
XRC14 rc13 rc14 VSS rppd w=0.5u l=75u $ unit strip, 38.2 k
XRC15 rc14 rc15 VSS rppd w=0.5u l=75u $ unit strip, 38.2 k
XRC16 rc15 rc16 VSS rppd w=0.5u l=75u $ unit strip, 38.2 k
XRCp rc16 VSS VSS rppd w=0.5u l=38.5u $ part strip, sets the core to 97 nA and the step to 3.94 mV

* NMOS cascode bias
XMPN vcn PG VDD VDD sg13_hv_pmos w=0.75u l=15u as=0.26p ad=0.26p ps=2.18u pd=2.18u $ 0.75/15, a quarter copy for 25 nA
XMNB vcn vcn nb VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/2 hv diode, gives vcn one hv VGS above nb
XMLB nb nb VSS VSS sg13_lv_nmos w=1.25u l=16u as=0.43p ad=0.43p ps=3.18u pd=3.18u $ 1.25/16, M1 density at 25 nA

* PMOS cascode bias
* Its own branch, so that each mirror device keeps 0.19 V of VDS at slow, 1.6 V and 0 C.
XMPD vcp vcp VDD VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ 0.3/60 diode at 25 nA, vcp about 0.14 V below PG
XMNQ vcp vcn q VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/2 hv cascode, keeps XMLQ at low VDS
XMLQ q NG VSS VSS sg13_lv_nmos w=1.25u l=16u as=0.43p ad=0.43p ps=3.18u pd=3.18u $ 1.25/16, a quarter of M1 for 25 nA

* Summing resistor
* R_S carries about 25 % rhigh by value against 5 % in R_C, so R_S/R_C falls with temperature
* and cancels the first-order TC of VREF.
XRSH1 VREF sh1 VSS rhigh w=0.5u l=67.6u $ rhigh unit strip, 219 k
XRSH2 sh1 sh2 VSS rhigh w=0.5u l=67.6u $ rhigh unit strip, 219 k
XRSH3 sh2 sh3 VSS rhigh w=0.5u l=67.6u $ rhigh unit strip, 219 k
XRSH4 sh3 sh4 VSS rhigh w=0.5u l=67.6u $ rhigh unit strip, 219 k
XRSHp sh4 sp0 VSS rhigh w=0.5u l=7.78u $ part strip, 25 k, tilts the TC to -25 uV/K at tt, which centres the trimmed slow and fast boxes
XRS1 sp0 sp1 VSS rppd w=0.5u l=75u $ unit strip
XRS2 sp1 sp2 VSS rppd w=0.5u l=75u $ unit strip
XRS3 sp2 sp3 VSS rppd w=0.5u l=75u $ unit strip
XRS4 sp3 sp4 VSS rppd w=0.5u l=75u $ unit strip
XRS5 sp4 sp5 VSS rppd w=0.5u l=75u $ unit strip
XRS6 sp5 sp6 VSS rppd w=0.5u l=75u $ unit strip
XRS7 sp6 sp7 VSS rppd w=0.5u l=75u $ unit strip
XRS8 sp7 sp8 VSS rppd w=0.5u l=75u $ unit strip
XRS9 sp8 sp9 VSS rppd w=0.5u l=75u $ unit strip
XRS10 sp9 sp10 VSS rppd w=0.5u l=75u $ unit strip
XRS11 sp10 sp11 VSS rppd w=0.5u l=75u $ unit strip
XRS12 sp11 sp12 VSS rppd w=0.5u l=75u $ unit strip
XRS13 sp12 sp13 VSS rppd w=0.5u l=75u $ unit strip
XRS14 sp13 sp14 VSS rppd w=0.5u l=75u $ unit strip
XRS15 sp14 sp15 VSS rppd w=0.5u l=75u $ unit strip
XRS16 sp15 sp16 VSS rppd w=0.5u l=75u $ unit strip
XRS17 sp16 sp17 VSS rppd w=0.5u l=75u $ unit strip
XRS18 sp17 sp18 VSS rppd w=0.5u l=75u $ unit strip
XRS19 sp18 sp19 VSS rppd w=0.5u l=75u $ unit strip
XRS20 sp19 sp20 VSS rppd w=0.5u l=75u $ unit strip
XRS21 sp20 sp21 VSS rppd w=0.5u l=75u $ unit strip
XRS22 sp21 sp22 VSS rppd w=0.5u l=75u $ unit strip
XRS23 sp22 sp23 VSS rppd w=0.5u l=75u $ unit strip
XRS24 sp23 sp24 VSS rppd w=0.5u l=75u $ unit strip
XRS25 sp24 sp25 VSS rppd w=0.5u l=75u $ unit strip
XRS26 sp25 sp26 VSS rppd w=0.5u l=75u $ unit strip
XRS27 sp26 sp27 VSS rppd w=0.5u l=75u $ unit strip
XRS28 sp27 sp28 VSS rppd w=0.5u l=75u $ unit strip
XRS29 sp28 sp29 VSS rppd w=0.5u l=75u $ unit strip
XRS30 sp29 sp30 VSS rppd w=0.5u l=75u $ unit strip
XRS31 sp30 sp31 VSS rppd w=0.5u l=75u $ unit strip
XRS32 sp31 sp32 VSS rppd w=0.5u l=75u $ unit strip
XRS33 sp32 sp33 VSS rppd w=0.5u l=75u $ unit strip
XRS34 sp33 sp34 VSS rppd w=0.5u l=75u $ unit strip
XRS35 sp34 sp35 VSS rppd w=0.5u l=75u $ unit strip
XRS36 sp35 sp36 VSS rppd w=0.5u l=75u $ unit strip
XRS37 sp36 sp37 VSS rppd w=0.5u l=75u $ unit strip
XRS38 sp37 sp38 VSS rppd w=0.5u l=75u $ unit strip
XRS39 sp38 sp39 VSS rppd w=0.5u l=75u $ unit strip
XRS40 sp39 sp40 VSS rppd w=0.5u l=75u $ unit strip
XRS41 sp40 sp41 VSS rppd w=0.5u l=75u $ unit strip
XRS42 sp41 sp42 VSS rppd w=0.5u l=75u $ unit strip
XRS43 sp42 sp43 VSS rppd w=0.5u l=75u $ unit strip
XRS44 sp43 sp44 VSS rppd w=0.5u l=75u $ unit strip
XRS45 sp44 sp45 VSS rppd w=0.5u l=75u $ unit strip
XRS46 sp45 sp46 VSS rppd w=0.5u l=75u $ unit strip
XRS47 sp46 sp47 VSS rppd w=0.5u l=75u $ unit strip
XRS48 sp47 sp48 VSS rppd w=0.5u l=75u $ unit strip
XRS49 sp48 sp49 VSS rppd w=0.5u l=75u $ unit strip
XRS50 sp49 sp50 VSS rppd w=0.5u l=75u $ unit strip
XRS51 sp50 sp51 VSS rppd w=0.5u l=75u $ unit strip
XRS52 sp51 sp52 VSS rppd w=0.5u l=75u $ unit strip
XRS53 sp52 sp53 VSS rppd w=0.5u l=75u $ unit strip
XRS54 sp53 sp54 VSS rppd w=0.5u l=75u $ unit strip
XRS55 sp54 sp55 VSS rppd w=0.5u l=75u $ unit strip
XRS56 sp55 sp56 VSS rppd w=0.5u l=75u $ unit strip
XRS57 sp56 sp57 VSS rppd w=0.5u l=75u $ unit strip
XRS58 sp57 sp58 VSS rppd w=0.5u l=75u $ unit strip
XRS59 sp58 sp59 VSS rppd w=0.5u l=75u $ unit strip
XRS60 sp59 sp60 VSS rppd w=0.5u l=75u $ unit strip
XRS61 sp60 sp61 VSS rppd w=0.5u l=75u $ unit strip
XRSp sp61 T5 VSS rppd w=0.5u l=72.9u $ part strip, sets VREF to 0.600 V at the centre code

* Trim ladder
* Each segment is unit strips with an rhigh head in the core's own mix, so the 3.9 mV step is a
* resistor ratio times U_T ln 8.
XRL16h T5 l16_0 VSS rhigh w=0.5u l=9.85u $ head of the 16-unit segment, 5 % by value
XRL16_1 l16_0 l16_1 VSS rppd w=0.5u l=75u $ unit strip
XRL16_2 l16_1 l16_2 VSS rppd w=0.5u l=75u $ unit strip
XRL16_3 l16_2 l16_3 VSS rppd w=0.5u l=75u $ unit strip
XRL16_4 l16_3 l16_4 VSS rppd w=0.5u l=75u $ unit strip
XRL16_5 l16_4 l16_5 VSS rppd w=0.5u l=75u $ unit strip
XRL16_6 l16_5 l16_6 VSS rppd w=0.5u l=75u $ unit strip
XRL16_7 l16_6 l16_7 VSS rppd w=0.5u l=75u $ unit strip
XRL16_8 l16_7 l16_8 VSS rppd w=0.5u l=75u $ unit strip
XRL16_9 l16_8 l16_9 VSS rppd w=0.5u l=75u $ unit strip
XRL16_10 l16_9 l16_10 VSS rppd w=0.5u l=75u $ unit strip
XRL16_11 l16_10 l16_11 VSS rppd w=0.5u l=75u $ unit strip
XRL16_12 l16_11 l16_12 VSS rppd w=0.5u l=75u $ unit strip
XRL16_13 l16_12 l16_13 VSS rppd w=0.5u l=75u $ unit strip
XRL16_14 l16_13 l16_14 VSS rppd w=0.5u l=75u $ unit strip
XRL16_15 l16_14 l16_15 VSS rppd w=0.5u l=75u $ unit strip
XRL16_16 l16_15 T4 VSS rppd w=0.5u l=75u $ unit strip
XRL8h T4 l8_0 VSS rhigh w=0.5u l=4.87u $ head of the 8-unit segment, 5 % by value
XRL8_1 l8_0 l8_1 VSS rppd w=0.5u l=75u $ unit strip
XRL8_2 l8_1 l8_2 VSS rppd w=0.5u l=75u $ unit strip
XRL8_3 l8_2 l8_3 VSS rppd w=0.5u l=75u $ unit strip
XRL8_4 l8_3 l8_4 VSS rppd w=0.5u l=75u $ unit strip
XRL8_5 l8_4 l8_5 VSS rppd w=0.5u l=75u $ unit strip
XRL8_6 l8_5 l8_6 VSS rppd w=0.5u l=75u $ unit strip
XRL8_7 l8_6 l8_7 VSS rppd w=0.5u l=75u $ unit strip
XRL8_8 l8_7 T3 VSS rppd w=0.5u l=75u $ unit strip
XRL4h T3 l4_0 VSS rhigh w=0.5u l=2.39u $ head of the 4-unit segment, 5 % by value
XRL4_1 l4_0 l4_1 VSS rppd w=0.5u l=75u $ unit strip
XRL4_2 l4_1 l4_2 VSS rppd w=0.5u l=75u $ unit strip
XRL4_3 l4_2 l4_3 VSS rppd w=0.5u l=75u $ unit strip
XRL4_4 l4_3 T2 VSS rppd w=0.5u l=75u $ unit strip
XRL2h T2 l2_0 VSS rhigh w=0.5u l=1.14u $ head of the 2-unit segment, 5 % by value
XRL2_1 l2_0 l2_1 VSS rppd w=0.5u l=75u $ unit strip
XRL2_2 l2_1 T1 VSS rppd w=0.5u l=75u $ unit strip
XRL1h T1 l1_0 VSS rhigh w=0.5u l=0.52u $ head of the 1-unit segment, 5 % by value
XRL1_1 l1_0 T0 VSS rppd w=0.5u l=75u $ unit strip

* Summing element
* A VGS multiplier: the element holds (1 + R_A/R_B)·VGS(M_S) = 1.775·VGS. R_A and R_B are cut
* from one rhigh strip, so their ratio has no corner or drift of its own.
XMS T0 g VSS VSS sg13_lv_nmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 12/20, long L for a narrow threshold spread, VGS about 0.12 V
XRA1 T0 a1 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA2 a1 a2 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA3 a2 a3 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA4 a3 a4 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA5 a4 a5 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA6 a5 a6 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA7 a6 a7 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA8 a7 a8 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA9 a8 a9 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA10 a9 a10 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA11 a10 a11 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA12 a11 a12 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA13 a12 a13 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA14 a13 a14 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA15 a14 a15 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA16 a15 a16 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA17 a16 a17 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA18 a17 a18 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA19 a18 a19 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA20 a19 a20 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA21 a20 a21 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA22 a21 a22 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA23 a22 a23 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA24 a23 a24 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA25 a24 a25 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA26 a25 a26 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA27 a26 a27 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA28 a27 a28 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA29 a28 a29 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA30 a29 a30 VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRA31 a30 g VSS rhigh w=0.5u l=67.6u $ R_A strip, 31 of them
XRB1 g b1 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB2 b1 b2 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB3 b2 b3 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB4 b3 b4 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB5 b4 b5 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB6 b5 b6 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB7 b6 b7 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB8 b7 b8 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB9 b8 b9 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB10 b9 b10 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB11 b10 b11 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB12 b11 b12 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB13 b12 b13 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB14 b13 b14 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB15 b14 b15 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB16 b15 b16 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB17 b16 b17 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB18 b17 b18 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB19 b18 b19 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB20 b19 b20 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB21 b20 b21 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB22 b21 b22 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB23 b22 b23 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB24 b23 b24 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB25 b24 b25 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB26 b25 b26 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB27 b26 b27 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB28 b27 b28 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB29 b28 b29 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB30 b29 b30 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB31 b30 b31 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB32 b31 b32 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB33 b32 b33 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB34 b33 b34 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB35 b34 b35 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB36 b35 b36 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB37 b36 b37 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB38 b37 b38 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB39 b38 b39 VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XRB40 b39 VSS VSS rhigh w=0.5u l=67.6u $ R_B strip, 40 of them, 8.8 M draws about 14 nA
XCM T0 g cap_cmim w=20u l=20u $ 0.6 pF, clamps the drain while the gate charges through R_A in a start-up kick

.ends tagref_core
