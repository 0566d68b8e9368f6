* tagref start-up
*
* A limited current into NG, and a smaller one into the NMOS cascode line VCN, for as long as
* the core carries less than about a fifteenth of its injection through PG. Both injections are
* gated by level, so the start-up acts in DC and after every restart. It never pulls on PG, and it
* releases before M2 can carry more than the final core current.

.subckt tagref_startup VDD VSS PG NG VCN VCP

* running detector: a copy of the PMOS mirror against a copy of M1
* E rises when the mirror's copy beats the M1 copy, that is when the core's own current exceeds
* the injection divided by 15 (80/5 - 1). Injection into NG counts in the M1 copy only, so the
* detector cannot release on the injection itself.
XMPE pe PG VDD VDD sg13_hv_pmos w=0.3u l=7.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ 1/5 of a mirror device, 20 nA of pull-up when the core runs
XMPEC E VCP pe VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ on the core's cascode line, off when the cascodes are off, so a stalled core with PG low still reads idle
XMNC E VCN e1 VSS sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ hv cascode keeps XMNE's drain under 0.6 V
XMNE e1 NG VSS VSS sg13_lv_nmos w=0.3u l=80u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ 1/83 of M1 by size, same device kind; it and XMPE carry the settled start-up current, 1.1 nA at slow to 3.0 nA at fast
XCE E VSS cap_cmim w=5u l=5u $ about 40 fF, holds E low while the rail ramps, so a power-up starts injecting

* inverter: injection on while E is low
XMIP F E VDD VDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ long, so the crossing current stays small while E slews
XMIN F E VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ as XMIP

* injection into NG, 23 nA at slow and 1.6 V to 132 nA at fast and 3.0 V
* The switches sit at the bottom, so a release leaves the stack's channel charge on its own
* nodes instead of dumping it into NG. Each stack device has its own n-well with its bulk on its
* source: with one n-well on VDD, a stack of this length stopped the transient ('timestep too
* small') in the restart deck.
XMA1 a1 VSS VDD VDD sg13_hv_pmos w=0.3u l=100u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ one of two in series, the stack sets the injection from the rail alone
XMA2 j VSS a1 a1 sg13_hv_pmos w=0.3u l=100u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMA1
XMSN j F NG VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, off with F at VSS since NG sits above it

* injection into VCN, 11 nA at slow to 61 nA at fast
* Without it the NMOS cascodes of M2 and of the cascode bias stay off at slow, and NG alone
* cannot start the core.
XMB1 b1 VSS VDD VDD sg13_hv_pmos w=0.3u l=100u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ one of five in series, about half the NG injection
XMB2 b2 VSS b1 b1 sg13_hv_pmos w=0.3u l=100u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMB1
XMB3 b3 VSS b2 b2 sg13_hv_pmos w=0.3u l=100u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMB1
XMB4 b4 VSS b3 b3 sg13_hv_pmos w=0.3u l=100u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMB1
XMB5 jv VSS b4 b4 sg13_hv_pmos w=0.3u l=100u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ see XMB1
XMSV jv F VCN VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, as XMSN

* estimated wire loads
XLE E VSS cparasitic c=5f $ local wire of about 50 um, the stack devices are 100 um long
XLF F VSS cparasitic c=5f $ local wire of about 50 um, the stack devices are 100 um long
XLP pe VSS cparasitic c=5f $ local wire of about 50 um, the stack devices are 100 um long
XLE1 e1 VSS cparasitic c=5f $ local wire of about 50 um, the stack devices are 100 um long
XLJ j VSS cparasitic c=5f $ local wire of about 50 um, the stack devices are 100 um long
XLJV jv VSS cparasitic c=5f $ local wire of about 50 um, the stack devices are 100 um long

.ends tagref_startup
