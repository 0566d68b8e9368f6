# Design notes

## Untrimmed corner spread

The first measurement of the design was the untrimmed spread of VGS(M_S) and of VREF at the centre
code over the three corners, because a single PTAT trim turns a shift of VGS(M_S) into TC. The
run is `signoff sim signoff/tagref.toml spread --corner C` for C in tt, slow and fast (bench
benches/spread.sp, whole macro, pins undriven, 0 to 70 C at the corner's supply).

| Corner | VGS(M_S) at 0 / 25 / 70 C (V) | VREF at 0 / 25 / 70 C (V) | Box (mV) | Core at 25 C (nA) |
|---|---|---|---|---|
| tt (2.3 V) | 0.147 / 0.130 / 0.100 | 0.6014 / 0.6005 / 0.5996 | 1.8 | 96.7 |
| slow (ss, wcs, 1.6 V) | 0.169 / 0.151 / 0.119 | 0.6718 / 0.6716 / 0.6661 | 6.1 | 86.9 |
| fast (ff, bcs, 3.0 V) | 0.127 / 0.110 / 0.082 | 0.5193 / 0.5197 / 0.5224 | 3.1 | 109.4 |

VGS(M_S) moves by +21 mV at slow and −20 mV at fast at 25 C, which is less than the ±25 mV of its
threshold because the core current falls at slow and rises at fast. VREF moves by +71 mV and
−81 mV.

VGS(M_S) alone was also swept over size with an ideal 100 nA current (an exploration deck kept
out of the project). Every long lv device moved by +25 to +30 mV at ss and −18 to −31 mV at ff,
whatever its size, and its slope ran from −0.9 mV/K in deep weak inversion (W/L 4) to
−0.3 mV/K near moderate inversion (W/L 1/40). M_S is W/L 12/20, where VGS is about 0.12 V and
the slope −0.8 mV/K.

The larger part of the spread is not VGS but the ratio R_S/R_C. The kit's wcs and bcs corners move
rhigh by ±25 % and rppd by ±10 % together, so a ratio whose rhigh shares by value are x (R_S) and
y (R_C) moves by about 0.136·(x − y) at wcs, while its drift is Δα = −2470 ppm/K·(x − y). The
ratio's corner shift is therefore fixed by the drift that the TC null needs:
ΔV_P ≈ −V_P·Δα·55 K = (V_P/T0 + dVGS/dT)·55 K. For every lv M_S that was tried this is 33 to
48 mV, in the same direction as the VGS shift (ss with wcs, ff with bcs). The untrimmed spread of
about ±75 mV is wider than the ±62 mV that a 5-bit ladder with steps of at most 4 mV can reach,
so the rows that need a trim at slow and fast (vref_low, vref_high, tc) and function_corners stay
open. The ratio part trims out exactly, because it is a ratio error of the PTAT term. Only the
VGS part costs TC after trim, (1/T0 + Δα)·70 K·ΔVGS, about 3 mV of box for 25 mV.

### Attempts on the corner rows

1. M_S W/L 12/20, R_S 87 % rhigh, R_C 5 % rhigh (this circuit). The spread bench gives +71 mV at
   slow and −81 mV at fast around 0.601 V at tt (table above). The trim bench picks code −16 at
   slow and +15 at fast, the ends of the range, and the rows vref_low, vref_high and tc miss there.
2. M_S nearer moderate inversion (W/L 1/40, VGS 0.33 V, −0.29 mV/K). The null needs
   Δα = −2.2e-3/K, which the ladder's rppd share (the ladder is in the core's mix) puts out of
   reach, and the spread estimate is still ±63 mV. M_S in deep weak inversion (W/L 40/10) is
   worse, about ±73 mV. Not taken.
3. An hv M_S (VGS 0.46 V at W/L 10, −1.35 mV/K) makes V_P/T0 + dVGS/dT negative, so that the
   ratio shift opposes the VGS shift. The null then needs R_C all rhigh and VGS near 0.36 V, an
   hv device of W/L near 200 (800 µm wide at L = 4 µm). The hand estimate from the VGS sweep is
   +24 mV at slow and −11 mV at fast, but the bias current, now set by rhigh alone, spans 69 to
   169 nA over the corners against the 160 nA limit. It changes the architecture, so it needs its
   own review before it is built. Not taken in this circuit.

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
figure when the core carries less than 20 nA.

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

## Crossing runs

The shortest benches were run once outside CI at supply crossings that the corners leave out, with
`signoff sim signoff/tagref.toml BENCH --corner C --at vdd=V`:

| Bench | Crossing | Result |
|---|---|---|
| function | fast (ff, bcs, 70 C) at 1.6 V | VREF 0.520 V, core 127.6 nA, the same spread as at 3.0 V |
| startup_fast | fast at 1.6 V | the 1 % band is left for the last time 12 µs after the ramp, start-up current 0.86 nA |
| startup_fast | slow (ss, wcs, 0 C) at 3.0 V | last exit 41 µs after the ramp, start-up current 0.63 nA |
| stress | slow at 3.0 V | 0.585 V across the worst lv device |

The start-up benches print no figure there, because VREF lies outside the function window as at
the corners. The crossing of passives against transistors (for example ss devices with bcs
resistors) needs corners that the configuration does not define and was not run.
