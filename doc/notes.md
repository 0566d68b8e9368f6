# Design notes

## Summing element and corner spread

A single trim at 27 C reaches ±62 mV (31 steps of at most 4 mV), so the untrimmed output must stay
within that at every corner, and the trimmed TC grows with the distance that the trim removes.
Four summing elements were compared on the whole macro with VREF loaded by 0.5 pF of hv gate. Each
candidate netlist was put in a copy of the project and run with

```
signoff sim signoff/tagref.toml spread --corner C --at vdd=2.3     (C = tt, slow, fast)
signoff sim benches/design.toml spread --corner C                  (C = ss_bcs, ff_wcs, at 2.3 V)
signoff sim signoff/tagref.toml trim --corner C --samples 0        (C = slow, fast)
```

The mixes of every candidate were solved for the TC null near 35 C at tt. The table gives the
untrimmed VREF at 27 C and 2.3 V, less 0.600 V, and the trimmed box (VREF range over 0 to 70 C and
1.6 to 3.0 V at the chosen code).

| Element (rhigh share of R_C / R_S by value) | tt | slow | fast | ss, bcs passives | ff, wcs passives | Trimmed box slow / fast |
|---|---|---|---|---|---|---|
| one lv diode 12/20, first cut (5 % / 87 %) | +0.4 mV | +71.7 mV | −80.6 mV | −34.0 mV | +27.9 mV | 20.7 / 19.1 mV (482 / 441 ppm/C), trim at its end codes |
| two stacked lv diodes 12/20 (33 % / 0 %) | −0.2 mV | +29.0 mV | −19.7 mV | +83.1 mV | −71.8 mV | 17.8 / 21.8 mV (418 / 508 ppm/C) |
| VGS × 1.8, core pair 12/8 (5 % / 21 %) | −0.1 mV | +42.1 mV | −40.2 mV | +39.9 mV | −37.8 mV | 18.0 / 21.1 mV (420 / 490 ppm/C) |
| VGS × 1.775, core pair 5/16, tilted (5 % / 25 %), built | 0.0 mV | +43.1 mV | −43.5 mV | +43.0 mV | −44.0 mV | 15.5 / 13.8 mV (362 / 316 ppm/C) |

The stacked diodes reach the signed-off corners but not the crossed ones, where the threshold and
ratio shifts add (the ladder cannot remove +83 mV). The multiplier keeps every combination within
±45 mV. Its untrimmed shift is the sum of a device part A, about 1.775 × 24 mV, which follows the
process corner, and a ratio part B, which follows the resistor corner and shrinks as the
multiplier raises the element's 0 K intercept toward VREF. Slow and fast see A + B, the crossed
corners A − B, so the multiplier was set where the two are equal.

The ratio part does not trim out, which an earlier version of these notes said. The ratio error
ε·V_P carries the drift Δα of R_S/R_C, while the PTAT trim step does not, so it leaves a slope
ε·V_P·Δα. At slow and fast it has the same sign as the slope that the PTAT trim adds when it
removes the device part, because the kit's wcs and bcs corners move rhigh by ±25 % and rppd by
±10 % together.

A split run showed a third part. With the core pair at W/L 12/8, ss devices with typical
resistors gave −0.089 mV/K of untrimmed slope against 0.000 at tt, while tt devices with wcs
resistors gave only −0.024 mV/K. The core current's ratio i(70 C)/i(0 C) was 1.251, 1.265 and
1.286 at ss, tt and ff: M1 ran at a VGS (and VDS) of 56 to 107 mV at 70 C, below the 4 U_T that
weak-inversion saturation needs, and M2's drain sat at a different distance from its source, so
the current ratio of the pair moved with process. At W/L 5/16 (80 µm², at least the 70 µm² that
the offset needs) M1's VGS is 129 to 184 mV at 70 C and the ratio is 1.270 to 1.271 at all three
process corners. The trimmed boxes fell from 18 to 21 mV to 14 to 16 mV.

The tc row stays open at slow and fast (doc/attempts/ holds three records). What remains is the
PTAT trim itself: removing 43 mV at 27 C adds 10 mV of box, 240 ppm/C, against the row's 6.3 mV.
A non-PTAT trim would break the step window (3.87 to 4.0 mV at every corner), because only a
resistor ratio times U_T ln 8 is free of the device corners.

### Trim window

The step is u·I, with I·R_C = 1.28·U_T·ln 8 for this pair, and the span must be at least 120 mV
with no step above 4.0 mV, a window of 3.3 %. I·R_C moves by 1.8 % between slow and fast, because
the pair is near moderate inversion, so the step is centred on that spread with R_C's part strip.
The trim bench gives the largest step, 3.98 mV, at fast and the smallest span, 121.0 mV, at slow.

## Design failures

### PMOS mirror in triode

The first PMOS cascode bias was a 1/15 hv diode at 25 nA, a lower current density than the mirror
devices, so vcp sat 0.2 V above PG. The mirror devices had 47 mV of VDS at tt and 42 mV at slow,
and VREF moved by 8 mV with the cascode bias. The diode is now 0.3/60, which puts vcp about
0.14 V below PG and leaves 0.19 V across each mirror device at slow, 1.6 V and 0 C.

### Centre code at 0.545 V

With R_S as first sized, the centre code gave 0.545 V at tt. The rhigh part of R_S was lengthened
from 2350 to 2800 µm (3.97 MΩ), which also moved the TC null to about 35 C because the added
resistance is rhigh.

### Trim span short by 2 %

The ladder unit was sized for 100 nA, but the core carries 97 nA at 27 C, so the span was 117.5
to 119.2 mV over the corners (trim bench). Every ladder segment was lengthened by 2.5 %, which
gives 121.0 mV and a largest step of 3.91 mV at tt.

### Loop gain of 83 dB

The first Tian probe opened the PMOS gate line at every gate, which also opened the diode
connection of the PMOS mirror, so it measured that local loop. The probe now opens only the gates
of M2 (and the cascode-bias sink) on the NMOS gate line, leaving every diode closed, and gives
−9.7 dB at tt against the expected 1/(1 + ln 8).

### Figures from a dead core

With the throw-away start-up, the psrr, loop and supply benches printed passing figures at slow
while the core carried no current. Every DC and AC bench and both command benches now print no
figure when the core carries less than 20 nA. The DC and AC benches now refuse a core current
outside 60 to 160 nA at any point of their sweeps (Running state in DC, below).

### Stress bench stopped on a trim step

Five trim pins stepped at once by B sources gave 'timestep too small'. The pins are now driven by
PWL sources with 100 ns edges through 1 kΩ.

### Trim switch gates on the sense node

With one inverter after the sense stage, the switch gates of bits 0 to 3 hung on the 2 nA sense
node. Every switch gate is now driven by a full inverter, so bits 0 to 3 have two.

### Trim cell current with the core off

When PG sits near VDD the sense nodes float mid-rail and the inverters conduct (4.3 µA at 1.6 V
with 0.5 µm inverters). Inverters of 5 µm bound this to about 0.12 µA each at 1.6 V. Only a
working start-up removes it.

### Garbled trim log

With stdout and stderr in one file, a gmin-stepping note landed inside a printed value. The trim
bench now reads figures from stdout alone.

### Operating points from ngspice's transient fallback

Whole-macro operating points often failed Newton, gmin and source stepping, and ngspice then took
a 10 µs transient as the operating point. With the start-up and the 2 pF filter that transient
ends far from steady state: bias samples at slow started their temperature sweep at 6 to 14 nA,
and a trim sweep at tt started at VREF = 0.94 V with the core at its right current. Splitting
the macro showed two causes. The B sources that first drove the trim pins jump while ngspice steps
the sources, and the cap_cmim devices, whose 55 mΩ series resistor sits beside conductances of a
few pS, leave the matrix badly conditioned (removing the filter or the start-up capacitors alone
let gmin stepping converge). The mends are:

- the trim bench drives its pins from plain sources set with alter;
- every run has itl1 = 1000 and rshunt = 1e13, that is 0.1 pA/V from every node to ground, which
  moves VREF by about 0.01 mV at slow against a run that converged without it;
- the trim bench lets a fallback transient run for 1 ms in 0.1 µs steps, so that a fallback point
  is settled, and reports each one.

With these, the bias rows at all three corners with 30 samples each and the trim bench at fast
with 30 samples converged with no fallback (runs of `signoff sim signoff/tagref.toml bias` and
`trim`). A run of 1 ms fallback transients for every bench, tried first, stopped three benches
with 'timestep too small' at slow and was dropped.

### Start-up wire loads named twice

The estimated wire loads added to the start-up reused the name XCWB of one of its capacitors,
and ngspice stopped with 'device already exists'. The wire loads are now XLX to XLWB.

### Start-up dead states

The first start-up only pulled PG into NG. At slow the core stalled with PG near 0 V and its PMOS
cascodes off, a state that moving current from PG to NG cannot leave, because the cascode bias
needs NG high. A second detector now watches for PG near VSS and pushes current into NG from VDD.
A PMOS copy alone was also fooled by the injector, which pulls PG low and so looks like a running
core, and released too early. Detecting both PG near VDD and PG near VSS mends it. Latched
detectors left the idle state to leakage, so both detectors are ratioed instead: an always-on
1/200 copy for the stall detector and a 1/27 copy against a 10 µm leak for the idle detector.
An injector of several µA held PG at 0.44 V with the core at 500 nA, below the stall trip point,
so the push is a 0.3/40 PMOS.

### Restart and stress runs stopped on the return ramp

The restart and stress benches stopped with 'timestep too small' near 1.1 to 1.25 V on the
return ramp of the rail with a 0.5 or 1 µs largest step. Both now run with a 0.1 µs largest step.

### Bias bench printed a whole vector

The bias bench echoed `v(vref)[7]` directly, which ngspice expands to the whole vector followed
by the text "[7]", so its VREF line was unreadable. The value is now taken into a scalar first
and printed as vref_35c_v.

### Core pair out of weak-inversion saturation

With M1 and M2 at W/L 12/8, M1's VGS, which is also its VDS, fell to 56 mV at ff and 70 C, and
the core current's temperature ratio moved with process (split runs in doc/attempts/). The untrimmed
slope at slow and fast grew by 0.09 to 0.13 mV/K, which the trim cannot remove. The pair is now
W/L 5/16, where M1's VGS stays above 129 mV at 70 C, and XMLQ and XMLB follow at 1.25/16.

### Trim window at the corners

After the pair change the largest step was 3.965 mV at fast while the span was 120.5 mV at slow,
only 0.4 % above its limit, because I·R_C moves by 1.8 % between those corners. R_C's part strip
was shortened from 43.9 to 38.5 µm, which raises every step by 0.4 % and gives 3.98 mV and
121.0 mV.

### Trimmed slow and fast boxes off centre

With the TC nulled at 35 C the 30-sample trim run put fast within 0.9 mV of the +2.5 % limit
(0.6139 V) while slow kept 3 mV below its −2.5 % limit. R_S now holds a little more rhigh, which
tilts the untrimmed TC at tt to −25 µV/K, and the worst samples are 0.5875 V at slow and 0.6127 V
at fast.

### Return ramp stopped the transient

Brown-out and restart runs stopped with 'timestep too small' on the return ramp, with VDD between
1.2 and 2.1 V and the injector turning on. Whether a run stopped depended on the step size, not
on the circuit. Raising itl4 did not help and trtol = 1 still failed 2 of 54 runs. The restart and
brown-out decks set abstol = 1e-15 and chgtol = 1e-16, tolerances at the scale of nodes of a few fF
at nA, and then none of 54 runs stopped.

### Resistor arrays against the implant rules

At a strip pitch of 1.0 µm the PCells' implant and salicide-block margins left gaps of 0.1 to
0.14 µm (pSD.b, EXTB.b, EXTB.c, Sal.b). At 0.7 µm neighbouring layers overlap and merge, which the
deck accepts. Where the strip length changes, a long strip's salicide block came within 0.17 µm of
a short neighbour's contact (Sal.d, Sal.e), so 0.8 µm is added there.

### Latch-up distance in the arrays

With only an outer tap ring, the middle of the core pair and PMOS arrays lay more than 20 µm from a
tap (LU.a, LU.b). A tap strip now crosses each array after every second row.

### Metal2 shorts between the two columns

In the first two-column floorplan, tracks from both columns met at the same height in the central
strip and LVS reported VDD shorted to VSS. Each column now has its own vertical lines, and a net
used on both sides is joined by one Metal2 crossing clear of every track.

### Loop gain of +26 dB on the extracted core

The extraction wrote M1 with its drain and source exchanged, and the loop probe, which recognised
the diode of the gate line only by its drain, opened M1's gate too. The probe now treats a device
with the gate line on either diffusion as the diode, and a unit test covers it.

### Stress bench stopped on the extracted core

The first CI run with the extracted core voided the stress bench at tt with 'timestep too small'
on the return ramp of the rail (735 µs), although the schematic core had passed. The stress deck
now sets abstol = 1e-15 and chgtol = 1e-16 as the restart deck does, and gives 0.51, 0.46 and
0.60 V at tt, slow and fast.

### Planted start-up fault stopped the transient

With the new pull-down of the idle detector, the planted fault (the stall sense's gate on NG)
stopped startup_fast at slow with 'timestep too small' 1.3 µs after the ramp, so startup_10us
failed on a stopped run instead of on VREF. The deck now sets abstol = 1e-15 and chgtol = 1e-16 as
the restart deck does. The fault then runs to its end at tt, slow and fast with VREF outside the
function window, and the design's figures moved by at most 0.12 µs.

### Idle detector that never re-armed after a kick

With XMLKX as the only pull-down on X, a core held in its zero-current state for 20 µs with the
rail up stayed off for the rest of the restart bench at every corner, because X could fall only by
leakage. X is now pulled down by XMPDX, driven from NG (section on the idle detector's pull-down).

### Kick case stopped with 100 ns edges

The kick's first version held NG alone with 100 ns edges. The core restarted on its own residual
current, and with the new pull-down that deck stopped with 'timestep too small' at fast. The case
now holds both gate lines with 1 µs edges.

### Curve runs stopped by the open tc row

`signoff sim` exits with 1 when a row misses, so `make plots` stopped after the trim run, where tc
misses at slow and fast. The plot scripts now go on after a non-zero exit and check each corner's
own files instead, and stop on missing data, an ngspice error or no printed code.

### Supply curve read from the wrong sweep

The first supply-curve deck read VREF at 3.0 V after the second sweep had replaced the vector. Each
figure is now taken right after its own sweep, and the deck also prints the core current.

### Output-resistance point read from the wrong analysis

The spread bench's 1 nA point at first read the unloaded VREF from the current plot, which after
the second analysis no longer holds it, and ngspice stopped on an invalid expression. The bench
now reads it as dc1.vref_27.

### Restart and stress decks stopped with the configuration's options

With abstol and chgtol dropped from the decks, so that they carry only the options of
signoff/tagref.toml, the restart deck stopped with 'timestep too small' at every corner (tt at
1371 µs on the kick release, slow at 1370 µs, fast at 334 µs on the return ramp of the rail
collapse), and the stress deck stopped at tt and fast on the return after its rail collapse. The
cause is the start-up's node X, picoamps into femtofarads. The decks stay as they are, and the rows
stand in signoff/pending until the start-up is replaced.

### A restart case with a dead core passed its row

The restart deck prints one overshoot figure for each of its four cases under one name. A case
whose core never started printed nothing, and the row was judged on the other three. Each case
now prints `overshoot_mv = none` when its settled VREF lies outside 0.54 to 0.66 V, and the row
fails with no value.

### Brown-out summary lost on a stopped run

When signoff exited 1 on a stopped depth, make stopped before it printed the per-depth summary.
The target now prints the summary for every corner and then exits with signoff's status.

### Transient operating point stopped in the trim bench

Forcing ngspice's transient operating point (`optran`) for a refused trim point stopped with
'Transient op failed, timestep too small' at fast, 1.6 V and 0 C, and a power-up transient with
abstol 1e-15 and chgtol 1e-16 stopped at tt on node trim4. The bench now solves a refused point
again with a plain power-up transient at a 0.02 µs step and the configuration's options.

### Trim sweep file read by the model records

The trim bench's sweep file gained the core current as a third column, and the model records,
which read the same two-column format, failed five tests. The raw sweep with the current now goes
to sweep_dc.txt, and sweep.txt keeps two columns.

### Start-up with a leakage-held release line

A start-up of 24 devices was tried in place of the present one. A four-deep stack of hv PMOS
0.3/100 with the gates at VSS (10 nA at slow, 57 nA at fast) feeds an hv NMOS diode into NG through
a switch on a release line S. A 1/100 PMOS copy of the mirror pulls S to VDD once the core runs, an
off hv NMOS (10/0.45) pulls it down by its leakage, and a 40 fF capacitor from PG couples a rising
PG into a pull-down of S. A 1:1 copy of the diode also pulled PG into NG. In the sign-off
configuration (`signoff sim signoff/tagref.toml restart --corner tt,slow,fast`) it settled the
collapse, dip and brown-out in 21 to 94 µs with at most 81 mV of overshoot, gave 1.2 to 1.7 nA of
start-up current and 0.9 to 1.2 mV over the rail sweep, but it never re-armed after the kick at any
corner, so the stress bench ended with a dead core, and it overshot the supply ramps by up to 40 mV
at slow and 82 mV at fast. Scratch runs of the same netlist with every node saved had re-armed
after the kick in 112 to 152 µs, so the re-arming rested on the coupled edge and the time step. It
also pulls on PG, which R32 rules out, and rests on a leakage, which R18 rules out. It was not
taken into the design.

### Injection into NG alone left the core off at slow

A behavioural start-up that injected 30 nA into NG until an M1 copy saw 33 nA, run in scratch
copies of the sign-off decks, started the core at tt and fast with no overshoot, but at slow the
core stayed at zero: VCN, the gate line of M2's cascodes and of the cascode bias, sat at 0.34 V
with PG near VDD, because its only source is a copy of the PMOS mirror. The start-up now injects a
smaller current into VCN as well, and the core brings VCN and VCP out as ports.

### Stack charge dumped into NG at the release

With the injection switch at the top of its PMOS stack, a release left the stack's channel
charge (four 0.3/100 devices) to drain into NG, and VREF overshot the 10 µs ramp by 15 to 70 mV at
fast in scratch runs. The switches now sit at the bottom, between the stacks and NG or VCN, behind
an inverter, and the overshoot fell to 1.1 mV.

### Detector node floating at slow

Without a capacitor on E, the 10 µs ramp coupled E to 0.75 V at slow, the inverter read it as
high and the core never started. XCE holds E low while the rail ramps.

### Narrow M1 copy drew 5.3 nA

The first M1 copy in the detector was lv NMOS 0.15/38. Its narrow width gave about three times its
drawn share of M1's current, and the settled start-up current was 5.3 nA at fast against the 5 nA
limit. A 0.3/80 copy gives 1.1, 1.8 and 3.0 nA at slow, tt and fast.

### Stalled core as a DC solution

With a plain PMOS copy of PG as the detector's pull-up, the line bench's first points at slow
(1.6 to 1.66 V) solved to a core at 0.02 nA. A plain PG copy reads a stalled core, PG low with the
cascodes off, as a running one. With the copy under a cascode on VCP, which is off while the
cascodes are, the same points solved to the running core and the line bench gave 0.26 mV/V at
slow.

### Restart at slow stopped without wire loads

The same start-up without its estimated wire loads stopped the restart deck at slow with 'timestep
too small' on the return from the rail collapse (337 µs). With 2 fF on each internal node it ran. The brown-out sweep still stopped at one depth at tt
(0.4 V) and one at fast (0.1 V) with 2 fF; with 5 fF, a local wire of about 50 µm beside devices
100 µm long, both depths ran in scratch copies of the sweep deck.

### Injection left on at fast by a slow release

In an earlier cut the detector's mirror copy was 1/20 and its M1 copy 1/40 of the core, so it
released only once the core's current passed the injection itself, and at fast the core settled
at 156 nA with the injection still on (scratch run of the overshoot deck). With a 1/80 M1 copy it
released, but E slewed from 0 to 2.9 V in about 20 µs on its 40 fF, and VREF overshot the 10 µs
ramp by 36 to 72 mV at fast, together with the charge dump of the entry above. A 1/5 mirror copy
against a 1/83 M1 copy releases at a fifteenth of the injection, and the inverter with the bottom
switches makes the release prompt.

### Planted start-up fault no longer applied

The planted fault of the old start-up patched its stall sense XMSN, which the new start-up does
not have, so the first clean-clone CI run of the new start-up could not apply it. The planted
fault is now a wiring slip of the new start-up, the VCN switch's gate on VSS, which the start-up
benches catch (no figure at slow, 400 µs at tt in a scratch run of startup_fast).

### Zero-current state read from a short fallback transient at slow

The clean-clone CI runs of 286cbcf and e288024 refused DC points at slow: 27 of 30 bias samples
gave a core of 0.018 nA at the first points of their sweep, the loop bench's operating point gave
0.0 nA, and the core bench did so at 0 to 10 C. These were first read as a zero-current DC
solution. They are not: at slow the macro's operating point fails Newton, gmin and source
stepping, and ngspice then takes a 10 us transient as the point. The level-sensed start-up needs
about 150 us at slow, so that transient ended with E low, the injection on and the core still
starting (NG 4.8 mV, the bottom device of the NG stack at 0.50 V of VSG, 4 pA into NG; an `op`
with `show` in a scratch copy of the bias deck, ss mismatch seed 1, 0 C). The old start-up's kick
brought the core up within 10 us, which is the likely reason the same benches passed with it; no
run of the old start-up with a short fallback was made to show it. The fix is the
trim bench's: every DC and AC deck (bias, core, line, psrr, psrr_curve, spread, supply_curve and
the loop bench) sets `optran 1 1 1 0.1u 1m 0`, so that a fallback transient runs for 1 ms in
0.1 us steps. With it `signoff sim signoff/tagref.toml bias --corner slow` met ibias in all 30
samples (76.7 to 103.1 nA), the loop bench at slow gave -8.68 dB at 79.6 nA, and the core bench
at slow gave 79.6 to 100.9 nA.

### Kick detector's hold stopped a rail collapse at fast

The first kick detector held Q at VSS with an hv NMOS 0.3/100 whose gate was on VDD. The restart
bench at fast then stopped with 'timestep too small' at 332.5 µs, on the return of the rail
collapse, in trouble at VDD. A scratch deck of the collapse alone stopped at the same point.
With XMQN as a 0.3/2 whose gate is on VCN, the same deck and the restart bench at every corner
ran through.

### Kick detector stopped the trim bench's fallback transient

The kick detector of section The kick case met restart_kick and stress in `signoff sim` runs at
every corner, and the brown-out sweep and the fast_cold ramp ran through with it, but the CI run of
f21e87f stopped the trim bench's fallback transient at code 5 at slow and in tt sample 10
('timestep too small', trouble at trim4). The cause inside the detector was not found in the time
left; the detector was removed and the kick rows stand in signoff/pending.

### First kick detectors in scratch decks

Two versions of the kick detector failed in scratch copies of the kick case before the one
recorded in section The kick case. In the first, W fed a NAND with E instead of emptying E: W only
fell to VCP, 1.54 V at tt, so the NAND's series NMOS still conducted, F reached only 0.62 V, the
core stayed off and the start-up drew 0.86 µA of crossing current. The fix was to let W drive a
PMOS (XMQ) that lifts Q and empties E through XMPDX. In the second, Q was held by an hv NMOS
0.3/20 with its gate on VDD against an XMQ of 0.3/1, and Q rose only to 0.2 to 0.3 V, under
XMPDX's threshold; XMQ of 1/0.5 against a 0.3/100 lifted Q to the rail at every corner.

### Switched injection folds the operating point's homotopy

The op bench without optran needed ngspice's transient fallback in every slow mismatch sample
(section Operating point without a hint). ngspice's debug output of a failing sample (ss mismatch
seed 1, 0 C) showed where: dynamic gmin stepping stalled at a gmin of 7.6e-10 S and true gmin
stepping at its first step, and in the current-steering candidate below source stepping stalled
at 31 % of the supplies and gmin stepping at 2.9e-9 S. At those gmin values the shunt currents
are comparable with the detector's nanoamperes, and a detector that switches the injection on or
off pins the core at its release point until the core can carry itself, then jumps. The
homotopy path has a fold there. Scratch op runs at slow with the start-up replaced one part at a
time (table in that section) located it in the switched detector and in the series stacks, not
in the core. The fix found is a current-steering law with no switch in the injection's path; it
is not in the design yet, because the cut that stops its source once the core runs brings a
smaller fold back and the candidate overshoots the 1 ms ramp at slow.

### Planted start-up fault with a stale context line

The patch of the planted start-up fault carried the wire-load line of E as it read with 2 fF
(`c=2f $ short local wire`), so `git apply --check` refused it on the current netlist; signoff's
fault check still applied it. The patch was made again from the netlist with diff -u, and it now
applies cleanly.

### Results table stopped on a case with no figure

tools/results.py read every logged value of a row as a number, and the restart deck's
`overshoot_mv = none` for a case with a dead core stopped it with a ValueError. It now skips such a
value, and the row shows the remaining figures with its failing status.

## Crossing runs

Each block's shortest benches were run once outside CI at the crossings that the three signed-off
corners leave out, with `signoff sim benches/design.toml BENCH --corner C` on the extracted core
(trim with `--samples 0`). The crossing corners are defined in benches/design.toml: slow_hot (ss,
wcs, 1.6 V, 70 C), fast_low (ff, bcs, 1.6 V, 70 C), fast_cold (ff, bcs, 3.0 V, 0 C), ss_bcs and
ff_wcs (devices against passives, 2.3 V, 27 C), and sf_low and fs_low (1.6 V, 27 C).

| Crossing | function VREF (V) | core (nA) | startup_fast settle (µs) | restart zero / dip / brown-out (µs) | line (mV/V) | psrr (dB) | ibias over 0 to 70 C (nA) | stress (V) |
|---|---|---|---|---|---|---|---|---|
| slow_hot | 0.6392 | 100.9 | 22.0 | 26.9 / 29.2 / 60.9 | 0.31 | 48.6 | 79.5 to 100.9 | 0.407 |
| fast_low | 0.5570 | 127.4 | 28.7 | 14.0 / 4.5 / 35.7 | 0.55 | 46.2 | 100.4 to 127.4 | 0.345 |
| fast_cold | 0.5556 | 100.5 | 37.4 | 33.7 / 20.6 / 51.1 | 0.28 | 45.9 | 100.5 to 127.7 | 0.667 |
| ss_bcs | 0.6427 | 111.9 | 31.6 | 28.7 / 18.0 / 44.4 | 0.26 | 46.1 | 101.5 to 128.9 | 0.545 |
| ff_wcs | 0.5558 | 86.9 | 54.3 | 41.3 / 22.5 / 52.8 | 0.34 | 48.4 | 78.9 to 100.0 | 0.484 |
| sf_low | 0.6214 | 98.1 | 13.2 | 10.4 / 0.0 / 46.4 | 0.29 | 47.3 | 89.0 to 112.9 | 0.430 |
| fs_low | 0.5780 | 97.6 | 11.3 | 18.4 / 22.2 / 52.0 | 0.29 | 47.3 | 88.6 to 112.4 | 0.387 |

The settled start-up current stayed between 0.62 and 0.85 nA. The stress bench first stopped with
'timestep too small' at ss_bcs, ff_wcs and sf_low (and at tt in CI) on the return ramp of the
rail; it now sets the same tolerances as the restart deck.

The trim bench trims at 27 C and 2.3 V, so at slow_hot, fast_low and fast_cold it repeats the
trim of slow and fast. At the crossed passives it misses the trim window, and that case is listed
here rather than mended:

| Crossing | Trim code | Largest step | Span | Trimmed range | TC after trim |
|---|---|---|---|---|---|
| ss_bcs | −11 | 4.023 mV (limit 4.0) | 124.5 mV | 0.5927 to 0.6017 V | 209 ppm/C |
| ff_wcs | +11 | 3.898 mV | 119.9 mV (limit 120) | 0.5956 to 0.6026 V | 155 ppm/C |
| sf_low | −5 | 3.953 mV | 122.3 mV | 0.5972 to 0.6041 V | 156 ppm/C |
| fs_low | +6 | 3.934 mV | 121.7 mV | 0.5997 to 0.6044 V | 101 ppm/C |

The step is u·I and I·R_C follows the pair's inversion level, so it is 3.7 % larger at ss_bcs
(111.9 nA) than at ff_wcs (86.9 nA), wider than the 3.3 % window. A scan of the pair's size
(M1 and the M2 units, typical temperature, the ratio of I·R_C between ss_bcs and ff_wcs against the
spread of the current's 70 C to 0 C ratio between ss and ff) shows the trade:

| M1 and M2 units W/L | I·R_C ss_bcs / ff_wcs | i(70 C)/i(0 C), ss less ff |
|---|---|---|
| 12/8 (first cut) | 0.996 | −0.031 |
| 10/12 | 1.010 | −0.021 |
| 8/12 | 1.017 | −0.012 |
| 6/12 | 1.024 | −0.004 |
| 5/16 (built) | 1.037 | 0.000 |

A deeper weak inversion keeps the step at the crossings but brings back the process-dependent
slope that costs the signed-off rows vref_low and vref_high their margin. 5/16 keeps those rows,
which the specification asks at every corner, and the crossing misses of trim_step and trim_span
(0.6 % and 0.1 %) stay listed. A pair whose drain is held above its gate (a level-shifted diode)
would give both and is the next step.

## Output resistance and the VREF load

The spread bench draws 1 nA from VREF at 27 C and prints the shift: 4.62 mV at tt, 5.24 mV at slow
and 4.01 mV at fast, so VREF's output resistance is 4.0 to 5.2 MΩ, about R_S plus the multiplier's
1.775/gm. No cheap way to lower it was found: a follower would need its own bias branch and
headroom, and a smaller R_S needs a larger core current for the same V_P.

Every bench loads VREF with 0.5 pF of hv gate (W/L 16/10, 0.50 pF at 0.6 V by AC analysis), which
draws no DC current. One run outside CI replaced it by an lv NMOS gate of W/L 6.5/6.5 (0.5 pF) in
the spread and trim benches (`--samples 0`), to record what a leaky gate does:

| Corner | VREF at 27 C, hv gate | with the lv gate | Span, hv / lv | TC after trim, hv / lv |
|---|---|---|---|---|
| tt | 0.5997 V | 0.5978 V (−2.0 mV) | 122.0 / 119.6 mV | 42 / 43 ppm/C |
| slow | 0.6426 V | 0.6418 V (−0.8 mV) | 121.0 / 120.0 mV | 362 / 366 ppm/C |
| fast | 0.5565 V | 0.5517 V (−4.8 mV) | 123.2 / 117.2 mV | 313 / 243 ppm/C |

The lv gate's leakage, 0.15 to 1.2 nA, flows through R_S and the ladder, so it also shortens the
trim span below the 120 mV limit at tt and fast. The pin table therefore asks for hv gates only.

## Model pieces and the planted fault

The model bench finds its pieces in the simulated netlist by following the strip chains between
named nets (VREF, T5 to T0, the gate net of M_S and the source net of M2), so a change of the
netlist, schematic or extracted, reaches the fitted parameters. The model's rout, which the bench
adds up from the pieces, is 4.62, 5.24 and 4.01 MΩ at tt, slow and fast, the same as the spread
bench's shift for 1 nA of load above.

VGS of M_S is fitted with a Gaussian weight of ±10 % about the operating current at each
temperature. On the tt pieces, a fit of the whole 40 to 180 nA grid without the weight was 0.86 mV
off along the operating currents, against 0.05 mV with it (the piece tables of a tt run, fitted in a
scratch script).

The planted fault tests/faults/core_resistor_swap.patch swaps the lengths of R_C's rhigh head and
rppd part strip. It was applied to a scratch copy of the project and built with `make layout`. Then
`signoff sim signoff/tagref.toml function --corner tt,slow,fast -j 1` gave VREF = 0.548, 0.586 and
0.515 V, so the row function_corners (at least 0.54 V) fails at fast, and
`signoff sim signoff/tagref.toml model --corner tt -j 1` printed rc = 742.2 kΩ and rc_rhigh = 0.168
against 666.6 kΩ and 0.053 without the fault. Its error_mv rose from 0.13 to 1.64 mV at code 15,
because the model keeps the ladder in R_C's mix while the fault leaves the ladder at 5 % rhigh.

## Brown-out sweep

`make brownout` drops the rail from its corner value to a depth of 0 to 1.5 V in 0.1 V steps for
50 µs with 10 µs edges, and reports each run's settling after the return.

| Corner | Runs stopped | Worst depth | Settling there | Settling at 0 V |
|---|---|---|---|---|
| tt | 0 of 16 | 0.7 V | 47.8 µs | 21.6 µs |
| slow | 0 of 16 | 0.7 V | 66.5 µs | 30.8 µs |

Every depth came back to the VREF that it left, and depths of 0.6 to 0.8 V were the slowest. The
restart bench holds 0.7 V as its third case (row restart_brownout).

The table above is the start-up with XMLKX, before the change described in the next section. To
see whether re-arming rested on XMLKX's leakage, the sweep was run once more with XMLKX removed
from a copy (`signoff sim benches/design.toml brownout --corner tt,slow,fast -j 3`). Every depth
completed and settled, at worst in 47.7 µs at tt, 66.5 µs at slow and 37.9 µs at fast: X follows
the collapsing rail down through XMSEN, and XCX holds it low while the rail returns. The leak
matters only for a core that stops with no rail event.

With the pull-down of the next section, the sweep ran again at tt and slow
(`signoff sim benches/design.toml brownout --corner tt -j 1`, then `--corner slow`):

| Corner | Runs stopped | Worst depth | Settling there | Settling at 0.7 V | Settling at 0 V |
|---|---|---|---|---|---|
| tt | 0 of 16 | 0.1 V | 57.1 µs | 55.0 µs | 56.9 µs |
| slow | 0 of 16 | 0.5 V | 65.1 µs | 64.3 µs | 53.0 µs |

Every depth came back to the VREF that it left. Depths of 0 to 0.8 V now settle within 2.3 µs of
each other at tt and 12 µs at slow. 0.7 V stays the restart bench's case, within 2.1 µs of the
worst depth at both corners.

With the decks on the configuration's options alone (`make brownout`, tt, slow and fast), tt ran
every depth, with its worst settling 57.2 µs at 0.1 V. Two depths stopped with 'timestep too
small' at slow (0 V and 0.5 V) and two at fast (0 V and 0.1 V). The worst completed depths settled
in 65.1 µs at slow (0.4 V) and 45.5 µs at fast (0.2 V).

## Start-up without overshoot

The start-up (spice/tagref_startup.spice, 21 devices against 33) injects current into NG from a
four-deep stack of hv PMOS 0.3/100 and into VCN from an eight-deep one, with the gates at VSS, so
the injection is set by the rail alone: about 10 nA at 1.6 V and 57 nA at 3.0 V into NG, half that
into VCN. Both pass through hv NMOS switches whose gate F is the inverse of the detector node E. E
is pulled up by a 1/5 copy of the PMOS mirror under a cascode on VCP, and pulled down by a 1/83
copy of M1. Injection into NG counts only in the M1 copy, so E rises once the core's own current
exceeds about a fifteenth of the injection, before M2 carries more than the final current, and
the switches open at once. The settled current is the M1 copy's alone.

Figures from `signoff sim signoff/tagref.toml BENCH --corner C` on this start-up with 2 fF wire
loads, before they became 5 fF (the README's table holds the CI run with 5 fF, within 0.4 µs and
0.1 mV of these), with the configuration's options alone:

| Corner | overshoot, 10 µs / 1 ms ramp | startup_10us | startup_current | sweep overshoot | collapse / dip / brown-out settling | dip overshoot |
|---|---|---|---|---|---|---|
| tt | 0.0 / 1.0 mV | 89.4 µs | 1.79 nA | 1.0 mV | 66.0 / 3.8 / 45.6 µs | 7.1 mV |
| slow | 0.0 / 0.8 mV | 149.2 µs | 1.07 nA | 0.8 mV | 88.4 / 26.4 / 64.1 µs | 0.0 mV |
| fast | 0.0 / 1.1 mV | 64.9 µs | 2.99 nA | 1.1 mV | 51.8 / 16.9 / 30.9 µs | 36.9 mV |

None of these runs stopped. The settling at slow after a 10 µs ramp (149 µs with today's 2.4 pF of
gate line) is the budget line for the mismatch area of the next change.

### The kick case

In the kick both gate lines are held at their off rails for 20 µs with the rail up. With the
level-sensed start-up alone the core then stayed at zero current at every corner, and the stress
bench, which ends with the kick, refused its figure. In that state nothing flows: the mirror copy
and the M1 copy both carry zero, and E keeps the running level that the mirror copy left on it.
Every device that could pull E back by level alone must conduct in the idle state, where all the
core's PMOS gates sit at VDD and its NMOS gates at VSS, so it must have its gate on a rail, and it
then conducts in the running state too. Its current is part of the start-up's settled current, at
most 5 nA at 3.0 V, and grows about 5.7 times from 1.6 V to 3.0 V as (VDD − |Vt|)². Three ways
were tried, in scratch copies of the sign-off decks, and a fourth was built and taken out again:

1. A leakage-held release line (the section above, start-up with a leakage-held release line):
   re-arming rested on a coupled edge and the time step, and on a leakage that R18 rules out.
2. A defined pull on E from a long hv PMOS stack with its gates at VSS. Under 5 nA at 3.0 V it
   needs about 5000 µm of 0.3 µm channel with one n-well, or 8300 µm with a well per device (20
   devices of 0.3/100 gave 2.0 and 11.5 nA at slow and fast with one well, 2.9 and 16.7 nA with
   their own wells). Stacks of 20 × 0.3/100, 15 × 0.3/200, 8 × 0.3/400 and 40 × 0.3/50 on one
   n-well each stopped a 10 µs ramp with 'timestep too small' on their top node; 17 × 0.3/500 in
   their own wells ran, but still drew 13 nA of channel charge 300 µs after the ramp and had not
   pulled its node up at 600 µs.
3. An always-on current into VCN, which a copy of the VCN branch could then use as the idle
   reference at a few nA. Eight and ten 0.3/100 devices into VCN moved the line regulation from
   0.29 to 3.7 to 4.5 mV/V, against a limit of 5, because VCN sets M2's drain through its
   cascodes.
4. A kick detector that compares PG with the cascode line VCP (built in f21e87f, then removed). VCP is the gate of a
   diode-connected hv PMOS 0.3/60 at 25 nA and of the four PMOS cascodes, so when the core's
   current stops it climbs towards VDD only as its diode discharges it, while the kick drives PG
   to VDD within its 1 µs edge. In a scratch copy of the restart deck's kick case VCP rose by
   0.40, 0.32 and 0.50 V over the 20 µs of the kick at tt, slow and fast, and still sat 0.69, 0.76
   and 0.66 V below VDD at its end. XMK, an hv NMOS 0.3/2 with its gate on PG and its source on
   VCP, sees 0.19 to 0.39 V of VGS while the core runs, with 0.5 to 1.8 V of source bias, and
   carried 0.2 to 0.3 pA in a scratch DC run at each corner's running voltages; when PG jumps it
   sees about 1.1 V and pulls node W down to VCP. XMPW, a
   1/10 copy of a mirror device, holds W at VDD while the core runs. With W at VCP, XMQ (hv PMOS
   1/0.5) outdrives XMQN (hv NMOS 0.3/2, gate on VCN) and lifts Q, and XMPDX (hv NMOS 0.3/1)
   empties E, which was below 0.001 V 5 µs into the kick at every corner. E then holds the
   injection on by itself until the core's current lifts it. XMQN
   carries current only while XMQ is on, so the settled start-up current did not move (1.79, 1.07
   and 3.00 nA). It is not a level sense of the idle state: a core whose current faded away over
   milliseconds, with VCP following PG, would not be restarted by it. No such case is known in
   the tag, where the core stops only with the rail or when its gate lines are driven.

   With it (`signoff sim signoff/tagref.toml restart` and `stress`, tt, slow and fast) the kicked
   core settled in 69.9, 103.0 and 53.8 µs with VREF at most 0.8 mV above its settled value, the
   other restart cases kept their figures (collapse 65.9, 88.4 and 51.0 µs; dip 4.2, 26.3 and
   17.2 µs; brown-out 45.7, 64.2 and 30.8 µs), and the stress bench completed at every corner
   with an lv maximum of 0.57, 0.45 and 0.69 V.

   The clean-clone CI run of f21e87f then failed on the trim bench: its fallback transient
   stopped with 'timestep too small' (trouble at trim4) at code 5 at slow and in tt sample 10, so
   vref_low, vref_high, trim_step, trim_span and tc gave no value there. Code 5 alone, and codes
   4 and 5 in sequence, solved in a scratch copy of the slow deck; the whole 32-code sequence
   stopped again at code 5. There was no time left in that change to find which node of the
   detector starts it, so the detector was taken out, since the locked trim rows come first, and
   restart_kick and stress stand in signoff/pending again. The detector's netlist is in f21e87f.

The dip at fast still misses overshoot_restart, by the core and not the start-up: the
behavioural start-up gave the same 37 mV. Removing the coupling of the ladder switches' gates
(1 GΩ in series with each gate, in a scratch copy) brought it to 16.7 mV, and 0.2 pF more from PG to
VSS raised it to 129 mV, so the rest is the mirror lagging the rail while the diode charges PG's
capacitance to VSS-referenced nets (16 fF of PG wiring runs beside VCN in the drawn core).

### The dip at fast

overshoot_restart misses on its dip case at fast only: the rail falls from 3.0 V to 0.9 V in
10 µs, stays there 20 µs and climbs back in 10 µs, and VREF peaks 36.9 mV above its settled
value (CI run of 286cbcf; 37.4 mV with the kick detector in place). In a scratch copy of the dip
case with the kick detector (extracted core, fast) the core current stayed at 118 nA
through the dip and jumped to 141 nA within 1 µs of the climb (127.6 nA settled), with VDD − PG
14 mV above its settled value: PG has about 0.17 pF to VSS-referenced nets, and the diode can
charge it at the rail's 0.21 V/µs only with more VSG. The on-switches of the ladder add the rest,
their gates rising with the rail. Three attempts, each in that scratch deck:

1. A second 2 pF on VREF: 16.6 mV. It halves the coupled step but doubles VREF's time constant
   (5 MΩ against 4 pF, 20 µs): a 10 µs ramp at slow then settled in 208.3 µs, against 150.0 µs
   without it in the same scratch deck and a limit of 200 µs.
2. A cap_cmim from PG to VDD: 36.1 mV with 0.3 pF and 32.8 mV with 1 pF. A cap to VDD moves PG
   with the rail only on the edge; on a ramp the diode must still charge PG's capacitance to VSS.
3. Ladder switch gates driven through a 2 nA PG copy (hv PMOS 0.3/100) in each gate driver, so
   that they follow the rail slowly: 27.7 mV. A 10 µs ramp at slow settled in 158.1 µs with it.

None brings the dip under 10 mV; the first also breaks startup_10us, and the third was not kept
because it gains 10 mV on one case at the price of five more devices on the ladder's gate drive,
and a slower gate on every code change, whose settling was not run. The best built figure is 36.9 mV, and overshoot_restart stays in
signoff/pending with it. The tapped ladder planned for the next change moves the switches out of R_S, between the
taps and VREF; how much of their gate coupling then reaches VREF has not been run.

With the level-sensed start-up and its 5 fF wire loads (`make brownout`, tt, slow and fast, on the
configuration's options alone), every depth at every corner completed and came back to the VREF
that it left. The slowest depth is now 0 V at each corner, 70.3 µs at tt, 97.0 µs at slow and
53.4 µs at fast, the rail collapse that restart_zero holds; 0.7 V, restart_brownout's case,
settled in 45.6, 64.1 and 30.9 µs. With 2 fF wire loads one depth had stopped at tt (0.4 V) and
one at fast (0.1 V). A 10 µs ramp at fast and 0 C (`signoff sim benches/design.toml startup_fast
--corner fast_cold`) settled in 63.1 µs with 2.55 nA of settled start-up current, and did not
stop.

With the kick detector added (f21e87f, since removed), both were run again the same way. Every depth at every corner
completed and came back to the VREF that it left (no stopped run). The slowest depth stayed 0 V
at each corner: 70.4 µs at tt, 97.4 µs at slow and 52.9 µs at fast. 0.7 V settled in 45.7, 64.2
and 30.9 µs. The 10 µs ramp at fast_cold settled in 62.6 µs with 2.56 nA of settled start-up
current, and did not stop.

## Idle detector's pull-down

The idle detector decides that the core is off when PG sits near VDD. XMSEN, a 1/27 copy with
its gate on PG, then stops sourcing into X, X falls, Y rises, and XMINJ pulls PG into NG. X is now
pulled down by XMPDX (hv NMOS 2/0.5), whose gate Z is driven from the core's own NMOS gate line:

| Device | Size | Role |
|---|---|---|
| XMHZ | lv NMOS 0.3/32, gate NG | 1/33 copy of M1, holds Z at VSS while the core runs (3 nA against 0.3 nA) |
| XMDMP | hv PMOS 0.5/0.5, R to Z, gate NG, body VDD | carries R's refill current while the core runs, and moves R's charge onto Z when NG falls |
| XMRF1 to XMRF10 | ten hv PMOS 0.3/60 in series, gate PG | 1/400 copy of the core into R (0.3 nA at fast), refills R after a restart |
| XCR | cap_cmim 7 × 7 µm | reservoir at R, 75 fF against about 8 fF at Z |
| XMTN1 to XMTN3 | three lv PMOS 1/1 in series, VDD to R | gate tunnelling, 0.7 pA at slow and 0.1 nA at fast, holds R up with no bias |

While the core runs, R sits one VSG of XMDMP above NG, about 1 V above VSS at every corner (0.98,
1.05 and 1.07 V at slow, tt and fast), because XMDMP's body at VDD raises its threshold most where
VDD is highest. When NG falls by its running VGS (0.22 V at slow, 0.13 V at fast), XMDMP conducts
about 1000 times more at slow and 20 times more at fast, and R's charge lifts Z far enough to empty
X within the 20 µs of the kick at every corner. With the core off for good, the tunnelling current
keeps R, and so Z, up. The settled start-up current rose by about 0.35 nA, the refill copy and the
tunnelling stack.

The failing case is the fourth case of the restart bench (row restart_kick). Both gate lines are
held at their off rails for 20 µs with the rail up (NG at VSS and PG at VDD through bench devices,
1 µs edges), and settling is measured from the end of the release. Holding NG alone, a first
version of the case with 100 ns edges, left PG at 0.94 V at slow, 0.66 V below VDD, and the core
with XMLKX restarted on its own residual current in 84, 162 and 54 µs at tt, slow and fast, so the
bench holds both lines.

The rows before the change (XMLKX) and after it, each from
`signoff sim signoff/tagref.toml BENCH --corner C -j 1` with BENCH startup_fast, startup_slow,
restart, stress, function and, at tt, supply:

| Row | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| restart_kick (µs) | no value | 73.8 | no value | 79.2 | no value | 60.6 |
| restart_zero (µs) | 33.6 | 59.7 | 11.2 | 60.9 | 34.3 | 48.0 |
| restart_dip (µs) | 7.0 | 5.3 | 28.1 | 30.7 | 19.1 | 19.4 |
| restart_brownout (µs) | 47.8 | 55.0 | 66.5 | 65.1 | 57.2 | 15.4 |
| startup_10us (µs) | 38.5 | 42.2 | 39.7 | 29.8 | 41.3 | 40.5 |
| startup_1ms (µs) | 0 | 0 | 0 | 0 | 0 | 0 |
| startup_current (nA) | 0.70 | 1.05 | 0.61 | 0.92 | 0.89 | 1.28 |
| stress (V) | 0.51 | 0.77 | 0.46 | 0.86 | 0.60 | 0.95 |
| function_corners (V) | 0.5997 | 0.5997 | 0.6438 | 0.6438 | 0.5578 | 0.5578 |
| supply_current (µA) | 0.448 | 0.448 | | | | |

The restart rows before the change are the runs of commit c503a52, which added the kick, and the
other rows before it are the CI run in the README. With XMLKX the kicked core stayed off for the 329 µs left in the bench (0.0004 to 0.004 nA at its end).
A deck with the restart bench's leaves, the 10 µs ramp and the kick alone, run outside signoff for
20 ms with a 1 µs largest step, re-armed it after 3.7 ms at tt and 1.3 ms at fast and not at all at
slow, where X fell by 6 mV/ms and stood 0.7 V above the inverter's trip at 20 ms.

The largest lv stress is now on the tunnelling stack, a third of VDD on each device on the 10 µs
ramp (0.95 V at fast). restart_zero slowed because the core also stops when the rail collapses,
so R's charge lands on Z and holds X low on the return until NG rises, and the longer injection
lifts VREF to 0.75 V at slow before it settles.

The stress bench has no kick. A copy of it with the kick added after its 1 ms ramp (both gate
lines held for 20 µs from 2300 µs, run once outside CI with `signoff sim signoff/tagref.toml stress
--corner C -j 1`) gave an lv maximum of 1.032 V at fast, with VREF peaking at 1.218 V after the
release, because the injector fires into a stopped core with the rail up. At tt that run stopped
with 'timestep too small' at the release (2321.2 µs), so it gave no figure. Scratch runs of the
restart deck showed VREF peaks of 1.3 to 1.7 V after the release at tt and fast. VREF reaches hv
gates, R_S and the filter only, but the peak and the stopped tt run are open.

Other drives of Z were tried in a scratch deck of the same leaves and dropped:

- Gate tunnelling straight onto Z. The stack's own capacitance sits on the node that it charges,
  and at ss and 0 C an lv gate tunnels about 2 pA/µm² at 0.6 V against 12 fF/µm², so Z would rise
  by 0.2 V/ms.
- A running sense from a 1/200 PMOS copy (five 0.3/60 in series) into an hv diode. The charge in
  the series copy kept the diode up for 40 µs after the kick at slow, and a single 0.3/60 copy,
  which collapsed at once, drew 2.4 nA.
- XMDMP with its body at its source. R then sat 0.37 V above VSS at fast, and Z reached only
  0.3 V, where XMHZ's leakage (1/18 of its running current at fast, because NG is only 0.13 V)
  balanced the charge from R, and X stayed above the inverter's trip.

## Mismatch record, 300 samples

`make mismatch` runs the bias and trim benches with 300 fixed-seed samples at each corner. The bias
bench ran at tt, slow and fast on the extracted core:

| Corner | IBIAS over 0 to 70 C (nA) | σ | Untrimmed VREF at 35 C (V) | σ |
|---|---|---|---|---|
| tt | 84.9 to 116.5 | 12.0 | 0.5806 to 0.6201 | 6.6 mV |
| slow | 76.0 to 104.3 | 10.7 | 0.6226 to 0.6635 | 6.8 mV |
| fast | 96.2 to 131.7 | 13.7 | 0.5386 to 0.5763 | 6.4 mV |

Every sample meets ibias (60 to 160 nA). The untrimmed σ of VREF is about 6.6 mV. A hand estimate
from the device sizes puts most of it in the offset of the M1/M2 pair, which reaches VREF
multiplied by R_S/R_C (about 5.7); the contributions were not separated by simulation. Three σ
is more than the reach that the ladder has left beyond the ±43 mV corner shift.

The trim bench ran with 300 samples at every corner on the extracted core. Slow ran before commit
312950f, which first recorded it (`signoff sim signoff/tagref.toml trim --corner slow,fast --samples 300`,
stopped once slow was complete), and tt and fast ran with the design of commit ef573ae
(`signoff sim signoff/tagref.toml trim --corner tt,fast --samples 300 -j 5`, 3 h 51 min on 5 cores
shared with other runs). Neither run includes the later change of the idle detector's pull-down.
The figures below were read from each sample's command.log.

| Corner | Samples | Lowest trimmed VREF (V) | Highest trimmed VREF (V) | TC after trim (ppm/C) | Codes chosen | Largest step (mV) | Span (mV) |
|---|---|---|---|---|---|---|---|
| tt | 300 | 0.59345 | 0.60330 | 10 to 186, median 46, 4 above 150 | −5 to +5, 0 at an end code | 3.837 to 4.377, 165 above 4.0 | 117.0 to 127.7, 35 below 120 |
| slow | 300 | 0.58509 | 0.60886 | 244 to 503, median 364, 300 above 150 | −16 to −6, 1 at an end code | 3.805 to 4.397, 135 above 4.0 | 115.9 to 126.8, 86 below 120 |
| fast | 300 | 0.58880 | 0.61286 | 152 to 424, median 307, 300 above 150 | +6 to +15, 4 at an end code | 3.876 to 4.349, 211 above 4.0 | 118.2 to 128.8, 8 below 120 |

Every sample meets vref_low and vref_high at every corner, the worst by only 0.09 mV at slow. A few
samples needed an end code of the ladder, which shows how little reach the untrimmed spread and the
mismatch leave. tc misses in every slow and fast sample, as the nominal runs predict, and in four of
the 300 tt samples (up to 186 ppm/C).

The trim rows are judged without mismatch, but under mismatch the ladder misses them often. The
largest step exceeds 4.0 mV in 45 to 70 % of the samples at each corner, and the span falls below
120 mV in up to 86 of 300 (slow). The model records below give similar rates. A step at the sign
bit compares the 16-unit segment with the 15 units of the others, so the mismatch of 31 unit strips
reaches one step, and the nominal window of 3.87 to 4.0 mV leaves about 1.5 % for it. Closing this
needs unit strips of several times the area, or a ladder whose largest segments are trimmed
against each other. It is not built.

## Model records

The model records run the fitted Verilog-A model, not the macro, over grids that are too fine or
too many for CI. The bench model_records (benches/design.toml) fits the model at the run's corner
from the pieces of the netlist exactly as the model bench does, with tagref_core as extracted from
its layout, and then simulates only the compiled model in ngspice:

1. VREF at 27 C and 2.3 V at each of the 32 codes. The bench writes this transfer to transfer.txt
   in the run folder, in the file format of the production trim command, and prints the largest
   step (step_mv) and the span (span_mv).
2. The production selection (tagref.trim.select_code) on that file, then the chosen code over 0 to
   70 C in 1 C steps and 1.6 to 3.0 V in 0.05 V steps (2059 points). The bench prints the code, the
   lowest and highest trimmed VREF (vref_min_v, vref_max_v), tc_ppm as the row tc defines it (the
   largest box TC of any one supply) and box_mv, the range over the whole grid.

It also prints fit_mv (the model against the pieces added up) and vref_untrimmed_v (code 0), and
names in its log where the trimmed box has its lowest and highest point. `python3 -m
tagref.records_summary RUNS` makes the tables below from the run folders and lists, for each
corner, the runs that miss a limit of the rows vref_low, vref_high, tc, trim_step and trim_span. A
run that printed no figures is listed as failed, and the summary then exits with status 1.

### Corners

`make records` ran

```
signoff sim benches/design.toml model_records --corner tt,slow,fast,slow_hot,fast_low,fast_cold,ss_bcs,ff_wcs,sf_low,fs_low --samples 0 -j 3
```

on commit 5bd7920 in 22 s on 3 cores (about 5 s a corner on one core).

| Corner | Untrimmed VREF | Largest step | Span | Code | Trimmed VREF (lowest, highest) | tc_ppm | box_mv | fit_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 0.5998 V | 3.940 mV | 122.0 mV | 0 | 0.59809 V (70 C, 1.6 V), 0.60026 V (2 C, 3.0 V) | 42.1 | 2.17 | 0.150 |
| slow | 0.6428 V | 3.929 mV | 121.0 mV | −11 | 0.58969 V (70 C, 1.6 V), 0.60525 V (0 C, 3.0 V) | 361.4 | 15.57 | 0.101 |
| fast | 0.5562 V | 3.982 mV | 123.2 mV | +11 | 0.59489 V (0 C, 1.6 V), 0.60813 V (70 C, 3.0 V) | 304.4 | 13.25 | 0.320 |
| slow_hot | 0.6428 V | 3.929 mV | 121.0 mV | −11 | 0.58969 V (70 C, 1.6 V), 0.60525 V (0 C, 3.0 V) | 361.4 | 15.57 | 0.101 |
| fast_low, fast_cold | 0.5562 V | 3.982 mV | 123.2 mV | +11 | 0.59489 V (0 C, 1.6 V), 0.60813 V (70 C, 3.0 V) | 304.4 | 13.25 | 0.320 |
| ss_bcs | 0.6427 V | 4.024 mV | 124.5 mV | −11 | 0.59265 V (70 C, 1.6 V), 0.60177 V (0 C, 3.0 V) | 208.6 | 9.12 | 0.118 |
| ff_wcs | 0.5558 V | 3.895 mV | 119.9 mV | +11 | 0.59566 V (0 C, 1.6 V), 0.60211 V (70 C, 3.0 V) | 140.4 | 6.45 | 0.512 |
| sf_low | 0.6216 V | 3.949 mV | 122.3 mV | −5 | 0.59720 V (70 C, 1.6 V), 0.60415 V (0 C, 3.0 V) | 155.7 | 6.95 | 0.129 |
| fs_low | 0.5782 V | 3.930 mV | 121.7 mV | +6 | 0.59974 V (0 C, 1.6 V), 0.60420 V (70 C, 3.0 V) | 96.3 | 4.46 | 0.211 |

slow_hot gives exactly the figures of slow, and fast_low and fast_cold those of fast, because a
crossing of that kind differs from its corner only in supply and temperature, which the pieces and
the records sweep on their own.

The misses are those that the transistor runs already show:

| Corner | Row | Model record | Limit |
|---|---|---|---|
| slow, slow_hot | tc | 361.4 ppm/C | 150 |
| fast, fast_low, fast_cold | tc | 304.4 ppm/C | 150 |
| ss_bcs | tc | 208.6 ppm/C | 150 |
| sf_low | tc | 155.7 ppm/C | 150 |
| ss_bcs | trim_step | 4.024 mV | 4.0 |
| ff_wcs | trim_span | 119.9 mV | 120 |

vref_low and vref_high are met at every corner. Against the trim bench on the macro (the CI run
in the README, and the crossing table above), the model gives the same code at the four crossings
of that table, the steps within 0.004 mV, the spans within 0.1 mV and the trimmed ranges within
0.5 mV. The TC differs most at the ff and fs corners, where fit_mv is also largest (0.21 to
0.51 mV): 304 against 313 ppm/C at fast, 140 against 155 ppm/C at ff_wcs and 96 against
101 ppm/C at fs_low. The model therefore reads the TC of those corners low by 3 to 10 %. The fine
grid puts the highest point at tt at 2 C, between the trim bench's 5 C steps.

### Mismatch, 300 samples

A sample of the records fits the model from the pieces simulated with that sample's seed. The
pieces are devices of their own in their own deck, so they draw their own mismatch, independent of
any macro run: sample 38 of the records is not sample 38 of the trim or bias bench. The pieces
hold every device that sets VREF (the pair, the mirrors and R_C in the core bias, M_S and its
divider in the element, R_S and the ladder as strips). R_C is drawn twice, in the core bias and
as strips, but the fit takes the core current from the core bias, so the strips' draw of R_C
cancels. The spread below is therefore the model's statistics of the same devices, not a copy of
a transistor sample.

A run takes about 5 s on one core, so all 900 runs were made.
`make records-mismatch` ran

```
signoff sim benches/design.toml model_records --corner tt,slow,fast --samples 300 -j 3
```

on commit 5bd7920, 900 runs in 25.6 minutes on 3 cores (66 minutes of CPU), and every run printed
its figures. The rows model_vref_low and model_vref_high (benches/design.toml only, 300 samples at
tt, slow and fast) hold the trimmed extremes to 0.585 and 0.615 V, and both were met.

| Corner | Untrimmed VREF at 27 C (σ) | Codes chosen | At the end code | Largest step | Smallest span |
|---|---|---|---|---|---|
| tt | 0.5776 to 0.6193 V (6.8 mV) | −5 to +6 | 0 | 4.316 mV | 116.4 mV |
| slow | 0.6200 to 0.6630 V (7.0 mV) | −15 to −5 | 0 | 4.327 mV | 115.3 mV |
| fast | 0.5350 to 0.5748 V (6.6 mV) | +6 to +15 | 6 | 4.298 mV | 117.6 mV |

| Corner | Lowest trimmed VREF | Highest trimmed VREF | tc_ppm, least, median, most | Largest box_mv | Largest fit_mv |
|---|---|---|---|---|---|
| tt | 0.59444 V (sample 153) | 0.60406 V (sample 246) | 9.0, 44.8, 151.2 | 6.75 | 0.203 |
| slow | 0.58559 V (sample 18) | 0.60860 V (sample 153) | 222.5, 362.2, 471.0 | 20.17 | 0.159 |
| fast | 0.58532 V (sample 193) | 0.61239 V (sample 230) | 167.7, 301.1, 420.1 | 18.09 | 0.508 |

The misses, counted in runs of 300:

| Corner | trim_step (at most 4.0 mV) | trim_span (at least 120 mV) | tc (at most 150 ppm/C) |
|---|---|---|---|
| tt | 155, worst 4.316 mV | 40, worst 116.4 mV | 1, 151.2 ppm/C |
| slow | 125, worst 4.327 mV | 79, worst 115.3 mV | 300, worst 471.0 ppm/C |
| fast | 205, worst 4.298 mV | 7, worst 117.6 mV | 300, worst 420.1 ppm/C |

The model's spread agrees with the transistor records. The untrimmed σ of 6.6 to 7.0 mV matches
the bias bench's 6.4 to 6.8 mV at 35 C. At slow, the macro's 300 trimmed samples reached 0.58509
to 0.60886 V with codes −16 to −6 and a median TC of 364 ppm/C, against 0.58559 to 0.60860 V,
codes −15 to −5 and 362 ppm/C here. The logs of that slow trim run show the step above 4.0 mV in
135 samples and the span below 120 mV in 86, against 125 and 79 here.

Two results are new. The rows trim_step and trim_span are judged without mismatch, but with it the
step misses 4.0 mV in 42 to 68 % of the samples and the span misses 120 mV in 2 to 26 %, so
mismatch alone moves the ladder across a window that leaves 3.3 % between its limits. At
fast, 6 samples need the end code +15, and in 3 of them (samples 16, 92 and 193) the trimmed VREF
at 27 C stays 5.0 to 8.1 mV below 0.600 V. Sample 193 gives the lowest trimmed point of the
record, 0.3 mV inside vref_low. The fast half of the macro's 300-sample trim run has not been run,
so the model is the only 300-sample record of the trimmed output at tt and fast.

## Running state in DC

Every DC and AC bench prints the core current (core_na, the current in the IBIAS load) beside its
figures, its smallest and largest value over a sweep. A point outside 60 to 160 nA voids the
bench's figures. The trim bench solves such a point again from a power-up transient and uses it
only if VREF has moved by less than 0.1 mV over its last 0.2 ms and the core lies inside the
window. With `signoff sim signoff/tagref.toml BENCH --corner C` on commit f202dbb, no point was
refused at tt, slow or fast in the bias (30 samples), line, psrr, spread, loop and trim benches
(30 samples at fast), nor in the drawn core's bench. The core ranged over 79.5 to 129.6 nA, and the
highest VREF at any code of the 30 fast trim samples was 0.633 V. The false states of 246 nA and
1.04 V that a held-out deck had found did not recur in these benches.

## Operating point without a hint

The op bench (row op_fallbacks) runs an `op`, a supply sweep from 1.6 to 3.0 V, a temperature
sweep from 0 to 70 C and an AC run with the configuration's options and no optran, nodeset or
initial condition, and counts the points that needed ngspice's transient fallback or left 60 to
160 nA of core current. On commit 7a6c399, with the level-sensed start-up:

| Run | Corner | op_fallbacks | Core (nA) |
|---|---|---|---|
| `signoff sim signoff/tagref.toml op --corner tt,slow,fast --samples 0 -j 2` | tt | 0 | 88.8 to 112.7 |
| same | slow | 0 | 79.6 to 100.9 |
| same | fast | 0 | 100.5 to 127.7 |
| `signoff sim signoff/tagref.toml op --corner slow --samples 6 -j 2` | slow, samples 1 to 6 | 8, 10, 5, 6, 2, 9 | 0.018 to 101 |
| `signoff sim benches/design.toml op --corner CROSSING --samples 0 -j 2` | slow_hot | 3 | 0.022 to 101.0 |
| same | fast_low | 0 | 100.4 to 127.6 |
| same | fast_cold | 0 | 100.4 to 127.6 |
| same | ss_bcs | 2 | 0.019 to 128.9 |
| same | ff_wcs | 1 | 0.018 to 100.0 |
| same | sf_low | 6 | 0.017 to 112.9 |
| same | fs_low | 1 | 0.018 to 112.4 |

Every point that fell back landed at the zero-current state (about 0.018 nA), because the 10 us
fallback ends before the start-up has brought the core up. A slow_hot run with mismatch was
stopped after 7 samples, which gave 1 to 6 points each.

On commit a3dfdaa, with the halved injection stacks and the kick detector (cap on W), the
crossings gave more fallbacks than before (`signoff sim benches/design.toml op --corner CROSSING
--samples 0 -j 3`):

| Crossing | op_fallbacks on 7a6c399 | op_fallbacks on a3dfdaa | Core (nA) on a3dfdaa |
|---|---|---|---|
| slow_hot | 3 | 7 | 0.019 to 101.0 |
| fast_low | 0 | 2 | 0.017 to 127.7 |
| fast_cold | 0 | 1 | 0.017 to 127.7 |
| ss_bcs | 2 | 7 | 0.019 to 128.9 |
| ff_wcs | 1 | 1 | −0.032 to 100.0 |
| sf_low | 6 | 11 | 0.018 to 112.9 |
| fs_low | 1 | 1 | 0.018 to 112.4 |

The halved stacks alone (commit 21f26be) gave 0 at fast_cold and ff_wcs and 8 at sf_low, so most
of the rise comes with the detector, whose node W is set only by leakage in the idle state (section
Kick detector back, with its nodes held). The three signed-off corners with 30 samples are in the
CI run that fills the README. In the CI run of 7ea6de0 the sign-off decks also needed their 1 ms
fallback: the line bench at tt and slow, the psrr bench at slow and the bias bench in 24 of 30
slow samples (logs with 'Transient op started'); each still settled on the running core, or the
bench would have refused its figure.

### Without mismatch on the halved injection stacks

The op bench without mismatch on commit 2c6cb83 (`signoff sim signoff/tagref.toml op --corner
CORNER --samples 0`) no longer solves every nominal corner, as it did on 7a6c399. At slow the
first point of each of the four analyses fell back (op_fallbacks 4, core 0.0197 nA), at tt the
first point of the supply sweep at 1.6 V did (1), and fast needed none. The cause is the halved
injection stacks of 21f26be, which the 7a6c399 figures in the datasheet predated, so the
datasheet now asks for the 1 ms optran in every DC and AC run. Copies of the op deck at slow with
only an `op`: as built, VREF 3.9 mV after the fallback; the pins driven to code 0 from 0 V sources,
the same; a 1 mΩ supply source in place of 10 Ω, solved by gmin stepping at 79.5 nA and 0.644 V.

The model bench inherits the same fold. On 2c6cb83 its pieces took the fallback at tt, slow and
fast, and its macro run took it at 30 of 32 codes at slow and 1 at fast. Each slow code then runs a
1 ms transient, so the bench took 40 minutes alone and about 49 minutes in the CI run of e2ddce9,
past signoff's 30-minute limit for a run. Two `signoff sim` runs at slow stopped there; the model
bench now has minutes = 60. The same CI run logged the fallback in the line, psrr, bias, spread,
loop (slow), trim (24 tt and 28 slow samples) and op benches; every DC figure still came from the
running core, or the bench would have refused it.

### Scratch op runs by part

A scratch copy of the bias deck, ss mismatch at 0 C and 1.6 V with seeds 1 to 8, ran a single
`op` with tagref_startup replaced by each variant below; the column gives the samples that
needed the fallback. The core was the schematic one.

| tagref_startup replaced by | Fallbacks |
|---|---|
| the present start-up | 2 of 3 |
| ideal 2 nA into NG and 1 nA into VCN | 0 of 3 |
| ideal 10 pA into NG and 5 pA into VCN | 0 of 4 |
| the present start-up plus an ideal 10 pA into NG | 7 of 8 |
| its stacks wired straight into NG and VCN, no detector | 0 of 3 |
| the same with the detector and its inverter present but driving nothing | 1 of 3 |
| the same without the inverter | 0 of 3 |
| the present start-up with single 0.3/400 and 0.3/800 devices in place of the stacks | 8 of 8 |
| the detector driving a PMOS at the top of each stack, no inverter | 5 of 8 |
| the same with the M1 copy's gate on a fixed 0.45 V | 7 of 8 |
| the detector driving a PMOS above single 0.3/400 and 0.3/800 devices | 6 of 8 |
| the same with the M1 copy's gate on a fixed 0.42 V | 8 of 8 |
| stacks with every n-well on VDD | 7 of 8 |
| subtractive law, ideal 20 nA less a PG copy, the rest into NG through a diode | 0 of 8 |
| the same with the present stacks as the source | 5 of 8 |
| the same with single 0.3/400 and 0.3/800 devices as the source | 0 of 8 |
| PMOS mirror fed by an ideal 1 nA sink less a PG copy, 20:1 into NG | 0 of 8 |

The switched detector and the series stacks each fail the op; a law that steers current, fed
by one long device, does not. Such a law alone draws its source current once settled (about
22 nA at slow and 125 nA at fast for the source below, scaled from a 1.5:1 run), against the 5 nA that startup_current allows, so the source must
be cut once the core runs.

### Current-steering candidate

The candidate that was simulated feeds a PMOS mirror (1:1 into NG, 1:2 into VCN) from one
0.3/200 hv PMOS through an NMOS mirror, less four copies of a mirror device on PG, so the
injection falls smoothly to zero at a quarter of the source current. A 0.3/2 switch above the
source opens once E, a 1/70 mirror copy against a 0.3/200 M1 copy, rises, and the kick detector
of section The kick case empties E. In `signoff sim signoff/tagref.toml BENCH --corner
tt,slow,fast` on a scratch netlist of commit 2d528af:

| Row | tt | slow | fast |
|---|---|---|---|
| startup_10us (us) | 76.4 | 124.8 | 59.2 |
| startup_current (nA) | 1.12 | 0.74 | 2.59 |
| restart_zero, dip, brownout, kick (us) | 71.8, 0, 51.6, 76.8 | 106.1, 31.5, 70.9, 108.7 | 57.5, 20.3, 34.1, 61.3 |
| overshoot_restart (mV) | 0 to 5.4 | 0 | 0 to 36.1 |
| overshoot_startup (mV) | 1.03 | 34.8 | 1.13 |

The kick case restarts at every corner. With the core held off (scratch operating point, PG at
VDD, NG at 0.3 V) a 1.5:1 output gave 33, 104 and 188 nA into NG at slow, tt and fast, so the
candidate's 1:1 gives about 22 nA at slow; the 1:1 point itself was not run. But the 1 ms ramp at slow
overshoots by 34.8 mV, and by 23.5 mV with eight PG copies: E trips near 1.2 V of rail before the
core runs, and the core then starts by itself at the end of the ramp and rises from 5.5 to 80 nA
in 50 us. In the scratch op runs above (seeds 1 to 6 or 12), it still needed the fallback in 1
to 3 of 12 samples at slow without the kick detector and 2 of 6 with it, with the M1 copy of E
at 0.3/120 to 0.3/300. The cut's trip is a switch again, so it brings a smaller fold back. The
candidate was not taken into the design.


### Subtractive law with a rail reference

The next candidate had no switch at all. A rail reference XMS (one 0.3/8000 hv PMOS, gate on
VSS) fed an NMOS diode whose half copy pulled G1·Is out of a PMOS diode x, a cascoded 1/20 PG copy
pushed k·Icore into x, and two gain stages (16:1 from x, then 40:1 into NG and 20:1 into VCN)
injected G·max(0, G1·Is − k·Icore). A second cascoded PG copy held the last stage's diode at VDD
once the core ran. Its figures, from `signoff sim signoff/tagref.toml BENCH` on a scratch netlist
of commit 41bb53d:

| Run | tt | slow | fast |
|---|---|---|---|
| op_fallbacks (slow with 8 samples, tt and fast with none) | 0 | 0 in each sample | 0 |
| startup_current (nA) | 2.30 | 0.72 | 4.33 |
| injection into NG with the core held off (nA, scratch op) | 103.6 | 20.9 | 329.3 |
| startup_10us (us) | 91.1 | 225.9 | 54.0 |
| overshoot_startup (mV) | 0.00004 | 0 | 1.13 |

The first cuts of this law failed on the way there:

- Gate on a sub-nanoampere node. 80:1 and 40:1 copies (about 1 pF of gate) hung straight on x,
  whose diode carries about 0.24 nA at slow, so x took milliseconds to fall: 275 us at tt, and no
  start at slow. The gain was split into two stages (16:1 from x, then 40:1 from a node at about
  4 nA), which leaves about 25 um2 of gate on x.
- Mirror gain below the drawn ratio. A 0.3 um diode at 0.24 nA gave 43 for a drawn 80, and 11 for
  80 in a second try, so 10.4 and 2.7 nA went into NG at slow. The copies were sized from the
  measured gain instead (16 and 40), which gave 20.9 nA.
- Leakage of wide copies at fast. With the wide copies on x, 0.0999 nA leaked into NG once settled
  at fast. The second stage's own cascoded PG copy now holds its diode at VDD, and the leak fell to
  0.034 nA.

The operating point solved in every sample, which confirms that a single-valued law cures the
fold. It was not taken in, for three reasons:

- It missed startup_10us at slow. The ramp couples x 0.33 V above its idle level, and the half
  reference of 0.25 nA then pulls it down against the first stage's gate, so the injection began
  only at about 120 us.
- A 40 fF capacitor from x to VSS held x low through the ramp and gave 50.1, 75.3 and 32.2 us
  (tt, slow, fast) with op_fallbacks still 0 in 8 slow samples. But it held x low on every return
  of the rail as well, and the first stage then drove microamperes into NG and VCN: VREF peaked at
  0.93 to 1.75 V after the collapse, dip and brown-out (overshoot_restart 658, 178 and 1195 mV), and
  the kick case took 328 us at slow.
- The reference cannot be drawn or trusted. An 8 mm device is far beyond the kit's PCells for a
  macro of this size, and its several picofarads of gate charge through a 0.5 nA channel take
  milliseconds, which the quasi-static model hides. Drawn as 80 × 0.3/100 in their own wells, the
  start-up still drew 3.04 nA at slow and 11.19 nA at fast 400 to 500 us after the ramp, against DC
  values of 1.12 and 6.63 nA, and the fast DC value alone breaks the 5 nA limit.

A rail reference grows about 5.7 times from slow at 1.6 V to fast at 3.0 V, so one that stays
under 5 nA at fast gives under 1 nA at slow and needs millimetres of channel. A triode device at a
fixed small drop spreads only about 2 times (0.3/400 at 0.1 V: 3.1, 5.3 and 6.4 nA at slow, tt and
fast), but the drop needs a second bias or a self-biased loop with its own zero-current state.
This is the third recorded attempt on op_fallbacks, after the switched detector (section Scratch
op runs by part) and the current-steering candidate; the row stays pending with the present
start-up's figures.

### Injection at slow

With four 0.3/100 devices in the stack into NG, the injection was 10 nA at slow (1.6 V, 0 C), and
most of the 150 us that a 10 us ramp took to settle at slow went into charging the gate lines at
that current. The NG stack is now two devices and the VCN stack five, which gives 23.3 nA into NG
and 10.7 nA into VCN at slow, and 132 and 61 nA at fast, with the core held off (scratch op deck,
PG and VCP at VDD, NG at 0.3 V, VCN at 0.6 V). The release still follows the core's own current,
so the stronger push at fast does not reach VREF. Runs of `signoff sim signoff/tagref.toml BENCH`
and, for fast_cold, `signoff sim benches/design.toml BENCH` on a scratch netlist of commit 41bb53d:

| Corner | startup_10us (us) | startup_current (nA) | overshoot_startup (mV) | overshoot_sweep (mV) |
|---|---|---|---|---|
| tt | 71.9 | 1.78 | under 0.01 | 0.79 to 1.11 over the three corners |
| slow | 109.1 | 1.06 | 0 | same |
| fast | 53.8 | 2.98 | 1.11 | same |
| fast_cold | 52.1 | 2.55 | 1.16 | not run |

The restart deck gave 61.5, 79.3 and 48.5 us after the collapse and 45.6, 64.1 and 30.9 us after
the brown-out at tt, slow and fast, and the dip at fast still overshoots by 36.9 mV as before. The
planted start-up fault (XMSV's gate on VSS) still leaves the core off at slow.

### Kick detector back, with its nodes held

The kick detector of section The kick case is back in the start-up. In the CI run of f21e87f it
had stopped the trim bench's fallback transient at code 5 at slow. A copy of the nominal slow
search deck, run with `ngspice -b` and `set ngdebug`, showed why: source stepping stalled at 13.6 %
of the supplies (VDD about 0.31 V), and the fallback transient then started from that state with
the supplies stepped to full. W, a 5 fF wire driven by picoamperes, lagged the step at 0.27 to
1.2 V, so XMQ lifted Q, E was emptied, and the transient stopped within its first 10 us. Cutting
that fallback to 0.1 ms, 30 us or 10 us did not help. With about 50 fF to VSS on both W and Q,
every code of the slow search ran through (8 of 32 codes needed the fallback). A 40 fF cap_cmim
from W to VDD instead also ran the search through, but stopped the stress bench at slow near the
end of the kick (2319.5 us, trouble at vdd), and was not taken.

A 5 × 5 um cap_cmim on each of W and Q then stopped the operating point at fast_cold: the psrr
bench, with its 1 ms optran, failed with 'Transient op failed, timestep too small', and the op
bench's AC run stopped there too. The same runs with one cap only, at fast_cold and ff_wcs
without mismatch (`signoff sim benches/design.toml psrr|op --corner ...`, and the sign-off trim
and stress benches):

| Variant | psrr fast_cold (dB) | op_fallbacks fast_cold, ff_wcs | trim at slow, no mismatch | stress tt, slow, fast (V) |
|---|---|---|---|---|
| no detector (commit 21f26be) | 46.99 | 0, 0 | not run | no figure (kick) |
| detector, 5 fF wires only | 46.94 | not run | stopped in CI of f21e87f | not run |
| caps on W and Q | stopped | stopped, 6 | ran through | 0.514, 0.431, 0.598 |
| cap on W only | 46.39 | 1, 1 | ran through | 0.514, 0.431, 0.598 |
| cap on Q only | 46.94 | 0, 5 | ran through | 0.568, 0.431, 0.685 |

The design keeps the cap on W only. That the outcome turns on which node carries the cap shows
that the detector's DC state is weakly defined: in the idle state XMK and XMPW both carry nothing,
so W is set by leakage, and the homotopy's shunts decide it.

The detector was taken out again. With the cap on W alone (commit a3dfdaa), the supply-curve deck
of `make plots`, a DC sweep from 3.0 V down with the 1 ms optran, stopped at fast with 'Transient
op failed, timestep too small' (trouble at vdd), where the start-up without the detector (commit
21f26be) ran it through, and the op bench's crossings rose as in section Operating point without
a hint. A start-up that stops an integrator's supply sweep costs more than the kick case, which
needs both gate lines forced to their off rails with the rail up. restart_kick and stress stay
pending. A detector whose idle state is set by a defined current instead of leakage is the next
step, and it must fit the 5 nA start-up limit.

Runs of `signoff sim signoff/tagref.toml BENCH --corner tt,slow,fast` on a scratch netlist of
commit 21f26be with the detector and caps on W and Q added (restart with the cap on W only gave the
same settling to within 1.1 us and the same overshoots):

| Row | tt | slow | fast |
|---|---|---|---|
| restart_kick (us) | 84.2 | 91.7 | 51.9 |
| restart_zero, dip, brownout (us) | 60.3, 4.1, 45.7 | 80.8, 26.3, 64.2 | 45.6, 17.1, 30.9 |
| overshoot_restart (mV) | 0 to 7.4 | 0 to 0.01 | 0 to 37.5 (dip) |
| stress (V) | 0.514 | 0.431 | 0.598 |

startup_10us lay between 52.1 and 110.4 us (slow), startup_current between 1.07 and 2.99 nA, and
overshoot_startup and overshoot_sweep at most 1.12 mV over the three corners.

The trim bench without mismatch (`--corner slow,tt --samples 0`) ran through at both corners with
the same codes as before (−11 at slow, 0 at tt).

## Mismatch budget

The untrimmed VREF has σ of about 6.6 to 7.0 mV at every corner (section Mismatch record, 300
samples), and the margin rows ask for at most 4.5 mV. Each device group's share was measured with
the group's mismatch alone left on: in a scratch copy of commit 812513a (binary ladder), every
kit instance outside the group took mm_ok=0, and the spread bench and a scratch deck that reads
VREF at the centre code and at both end codes ran at tt with 30 samples on the schematic netlists
(`signoff sim signoff/tagref.toml spread --corner tt --samples 30 --schematic`). A run with every
instance at mm_ok=0 gave σ under 0.03 mV, so every device type takes the switch.

| Group | Instances | σ of VREF at 27 C, 2.3 V (mV) | Share of the summed variance | σ of the span (mV) |
|---|---|---|---|---|
| every group | 283 | 7.39 (centre code, 30 samples; the spread bench gave 7.52 over 29) | | 2.01 |
| M1/M2 pair | XM1, XM2a to XM2h | 3.32 | 22.6 % | 0.89 |
| PMOS copies | XMP2, XMP1, XMPS, XMPB | 6.07 | 75.7 % | 1.64 |
| cascodes and their bias | XMPC*, XMNC2*, XMNB, XMLB, XMNQ, XMLQ | 0.33 | 0.2 % | 0.11 |
| M_S with R_A and R_B | XMS, XRA*, XRB* | 0.52 | 0.6 % | 0.03 |
| resistor strips | XRC*, XRS*, XRSH*, XRL* | 0.65 | 0.9 % | 0.20 |
| start-up and trim cell | the rest | 0.03 | 0 % | 0.05 |

The PMOS copies carry three quarters of the variance, not the pair. Their error reaches VREF
twice: the copy into M1 moves the core ratio, and the summing copy's error ε adds V_P·ε. The
3/15 hv copies run in weak inversion at 100 nA, so a threshold offset becomes a current error of
ΔV_T/(n·U_T). The pair's 3.3 mV agrees with the hand estimate for 80 µm² units. The resistor
strips and the element are negligible, so the tapped ladder's unit strips need no more area for
σ. The same groups set the span's spread, which the tapped ladder keeps, because it is a common
factor (I·R_C against the unit's share of R_C).

Area was then tried on the two groups that matter, on the schematic at tt, with the gate-line
capacitance that it adds and the settling at slow after a 10 µs ramp (startup_fast, 106.2 µs as
built). σ was run for the built sizes and one candidate; the other rows ran the settling only.

| PMOS copies W/L | Pair units W/L | σ of VREF at tt (mV) | Settling at slow (µs) |
|---|---|---|---|
| 3/15 | 5/16 | 7.39 | 106.2 |
| 6/30 | 5/16 | | 126.2 |
| 3/15 | 7/22.4 | | 98.8 |
| 6/30 | 7/22.4 | 4.30 (28 of 30 samples) | 125.2 |
| 6/30 | 8/25.6 | | 121.6 |
| 6.7/33.5 | 7/22.4 | | 132.9 |
| 6.7/33.5 | 7/22.4, with XMLQ and XMLB at 1.75/22.4 | 3.57 (27 of 30 samples), 3.97 at the centre code (30) | 133.6 |
| 9/45 | 5/16 | | 162.3 |

Four times the copies' area (6/30) and twice the pair's (7/22.4) gave σ of 4.30 mV at tt, with
the settling at slow at 125.2 µs. Copies at 6.7/33.5 with the 7/22.4 pair, and the cascode-bias
NMOS devices XMLQ and XMLB following the pair's density at 1.75/22.4, gave 3.57 mV over 27 samples
(3.97 mV at the centre code over all 30) and 133.6 µs. It raises the gate capacitance, from the
kit's cgg at tt, from 1.34 to 3.51 pF on PG and from 1.65 to 3.09 pF on NG. A larger pair at a fixed W/L ratio keeps I·R_C, but raises the
untrimmed VREF at tt (+1.2 mV at 7/22.4) and flattens the untrimmed tilt, so the centre and the
TC null have to be set again with it. Two of the 30 samples of that candidate, and sample 9 of
the built sizes, stopped the spread bench's operating point with 'Transient op failed, timestep
too small' on the schematic netlists, three of 30 did with the last candidate, and its nominal
run without the cascode-bias devices following stopped the same way. The area change is therefore not built: the sizings that reach 4.0 mV stop the
operating point in one sample in ten, which would void the locked mismatch rows, and 4.30 mV leaves
no margin under 4.5 mV for slow, whose σ runs 6 % above tt's.

The last candidate was run again on the tapped ladder (commit 4de9971, schematic netlists, 30
samples): σ of vref_2v3_mv was 3.85, 3.94 and 3.72 mV at tt, slow and fast against 7.26 mV as
built at tt, none of the tt samples and two of the slow samples stopped their operating point,
and the settling at slow rose from 114.1 to 140.6 µs. The longer pair also lowers M1's VGS at
fast and 70 C from 130 to 120 mV and steepens the untrimmed slope at fast from +34.6 to
+61.6 µV/K, so the trimmed TC at fast will grow, and the start-up's M1 copy (XMNE) no longer
matches the pair's density, which lowers the settled start-up current at slow from 1.06 to
0.72 nA. The trimmed TC and the layout with these sizes were not run. vref_sigma stays in signoff/pending.

## Tapped ladder

The tapped ladder below was built at commit 4de9971, where its rows were met without mismatch in
signoff sim runs, and it was taken out of the design again. In the clean-clone CI run of commit 866f036
the trim bench's temperature sweep of slow sample 28 (code −14) stopped: Newton, both gmin
steppings and source stepping failed, and the 1 ms fallback transient ended with 'Transient op
failed, timestep too small'. The binary ladder had solved the same sample, so vref_low and
vref_high could not be judged in every sample with the tree in place. The design is back on the
binary ladder of commit a37e762, and the tapped ladder stands in signoff/pending. It returns
once the macro's operating point holds under mismatch (op_fallbacks). The runs below are of
commit 4de9971.

The binary ladder sat in series at the low end of R_S, so its sign-bit step compared the 16-unit
segment with the 15 units of the others and carried 31 units' mismatch. The tapped ladder puts 31
equal units (each an rppd strip of 0.5 × 75 µm with an rhigh head of 0.52 µm, R_C's mix) between
the summing cascode's drain (tap 31) and the fixed part of R_S (tap 0). They always carry the
summing current. VREF is read from one tap through a binary tree of 62 hv NMOS switches (W/L
1/0.45) in tagref_trim: level 0, steered by bit 0, pairs the taps, and level 4 sits at the VREF
pin. Every bit's input stage drives both gate lines of its level to VDD or VSS from two
inverters, never from the weak sense node. The tap index is the pin pattern with TRIM4 inverted,
so every pin low gives tap 16, as the binary ladder's centre code did, and the code map is
unchanged. Each step is one unit, so the transfer is monotonic by construction. R_S's rppd part
strip grew from 72.9 to 75.3 µm, because the units' heads and the missing switch resistance moved
the centre by 0.1 mV.

The switches carry only the load's current, so their resistance leaves VREF's DC value, but it
adds to the output resistance, more for the high taps, where the gate overdrive at 1.6 V is
smallest. The gates of the on-switches sit at VDD, so they couple the rail into the ladder.

Runs on the extracted core without mismatch, `signoff sim signoff/tagref.toml BENCH --corner
tt,slow,fast --samples 0`, on commit 4de9971 against the binary ladder (CI run of 7ea6de0, which
judged the rows with 30 samples where they ask for them):

| Figure | Binary ladder | Tapped ladder |
|---|---|---|
| trim_step, largest (mV) | 3.981 (fast) | 3.985 (fast) |
| trim_span, smallest (mV) | 121.0 (slow) | 120.8 (slow) |
| tc after trim at tt (ppm/C) | 42.3 | 30.0 |
| trimmed VREF at slow, lowest (V) | 0.58971 | 0.58957 |
| trimmed VREF at fast, highest (V) | 0.60841 | 0.60867 |
| line_regulation, worst (mV/V) | 0.546 (fast) | 0.582 (fast) |
| psrr at 1 MHz, worst (dB) | 47.2 (fast) | 31.9 (fast) |
| startup_10us, slowest (µs) | 109.1 (slow) | 121.0 (slow) |
| restart dip overshoot, tt / slow / fast (mV) | 7.1 / 0 / 36.9 | 21.4 / 5.6 / 40.3 |

The step window and the trimmed extremes barely moved, because the common factor (the core's
I·R_C against the unit's share of R_C) still sets every step. The supply rejection fell by 15 dB
and the dip's overshoot grew, both through the on-switches' gates at VDD, which now sit in VREF's
path. psrr still meets its row with 11.9 dB to spare, and overshoot_restart was already pending.
A gate drive that follows VDD through a resistor and a capacitor to VSS would filter both, and it
is not built.

The layout keeps the ladder units in the rppd array, interdigitated with R_C's and R_S's strips,
with each unit's rhigh head in line beyond one end of its strip. Every second unit is turned over,
so each tap joins two units at one end of the array, and the taps run on Metal1 to the core's
bottom edge, TAP0 to TAP31 in order at 0.6 µm pitch. A head that touched its strip merged the two
salicide blocks into one, and the deck then checked every contact in the merged block against the
other resistor's rules (Rppd.c and Rhi.d, 282 errors). A gap of 1.6 µm between head and strip
cleared it. The core grew from 187.5 × 163.8 µm to 194.0 × 176.6 µm (0.034 mm²), and DRC, LVS
and extraction pass (`signoff run signoff/tagref_core.toml --only drawn`).
