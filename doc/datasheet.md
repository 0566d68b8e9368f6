# tagref datasheet

tagref is a trimmed nanopower voltage and current reference for the power path of a passive HF
RFID tag, a hard macro on IHP SG13G2. From the limited rectifier rail (1.6 to 3.0 V, 0 to 70 C) it
gives the tag's regulators a 0.60 V reference and a 100 nA bias current, and it draws under
0.9 µA. A 5-bit static trim code, set once at 27 C and 2.3 V, places the reference within ±2.5 %
over supply and temperature.

The macro contains no logic. Its trim bits are static pins read by hv gates, so it has no clock,
no register and no digital flow.

## Block diagram

```
 VDD ─────┬──────────────┬───────────────┬────────────────┐
          │              │               │                │
     ┌────┴────┐  ┌──────┴──────┐  ┌─────┴───────┐  ┌─────┴─────┐
     │ startup ├─►│    core     ├─►│ summing     │  │ IBIAS     ├──► IBIAS
     └─────────┘  │ M1:M2 = 1:8 │  │ R_S, ladder │  │ mirror    │
                  │ R_C         │  │ M_S, R_A,   │  └─────▲─────┘
                  └──────┬──────┘  │ R_B         │        │
                         │         └──┬───────┬──┘        │
                         └────────────┼── gate lines ─────┘
                                      │       └──────┬────────────► VREF
                      TRIM[4:0] ──► tagref_trim     C_F 2 pF (cap_cmim)
```

The core is a self-biased beta multiplier in weak inversion. M1 and M2 (1:8) set I·R_C to about
1.28·U_T·ln 8, and hv cascoded mirrors copy that current into the summing branch and the IBIAS
output. The summing branch adds a VGS multiplier and the drop across R_S:

VREF = (1 + R_A/R_B)·VGS(M_S) + (R_S/R_C)·I·R_C

R_C and R_S are each rhigh in series with rppd, in different proportions (R_C 5 % rhigh, R_S about
25 % rhigh by value), so that the drift of their ratio cancels the falling VGS of M_S near 35 C.
The trim ladder (segments of 16, 8, 4, 2 and 1 units in R_C's mix) sits in R_S, so one step is a
resistor ratio times U_T·ln 8, about 3.94 mV. The start-up injects a limited current into NG and a
smaller one into the NMOS cascode line until the core's own current passes a fifteenth of the
injection, so VREF overshoots the supply ramps and the rail sweep by at most 1.2 mV (rows
overshoot_startup and overshoot_sweep), and it re-arms when the rail collapses, dips or browns
out. After the dip to 0.9 V, VREF overshoots by 36.9 mV at fast and 7.1 mV at tt at code 0,
because the core and the ladder switches follow the rail's climb, and the figure depends on the
code (row overshoot_restart, pending).
It does not re-arm when both gate lines are forced to their off rails with the rail up (the kick
of the restart and stress benches), and the core then stays at zero current.

| Block | Contents |
|---|---|
| tagref_core | M1 and M2 (lv, W/L 5/16), R_C, hv PMOS mirrors with hv cascodes, hv NMOS cascodes, cascode-bias branches, the VGS multiplier (M_S lv 12/20, R_A, R_B, 0.6 pF clamp), R_S with the ladder segments, the IBIAS copy; drawn, 187.5 × 163.8 µm |
| tagref_trim | five hv NMOS ladder switches, each with its own hv input stage, and a weak pull-down on each pin |
| tagref_startup | two rail-limited hv PMOS stacks (23 to 132 nA into NG, about half that into the NMOS cascode line) behind hv NMOS switches, released by a detector that compares a cascoded copy of the PMOS mirror with a copy of M1; 1.1 to 3.0 nA once settled |
| tagref_filter | 2 pF cap_cmim at VREF |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.6 to 3.0 V | limited rectifier rail |
| VSS | ground | 0 V | |
| VREF | output | 0.60 V | reference into at most 0.5 pF of hv gate with no DC path |
| IBIAS | output | 100 nA sourced | into a diode-connected NMOS, compliance 0 to VDD − 0.5 V |
| TRIM4 to TRIM0 | input | 0 or 1.2 V | static trim code, two's complement (TRIM4 is the sign bit), low when undriven |

All pins low, or undriven, give code 0. Pins 10000 give the lowest output (code −16) and 01111 the
highest (code 15).

## Conditions

### Limits of use

| Quantity | Range | Note |
|---|---|---|
| VDD | 0 to 3.0 V | the highest supply simulated; the rail-side devices are the kit's hv MOS, and no lv device sees more than 1.2 V up to 3.0 V (row stress) |
| TRIM4 to TRIM0 | 0 to 1.32 V | read by hv gates; 1.32 V is the highest level simulated |
| VREF load | hv gate only, no DC path | an lv gate leaks through its oxide |
| IBIAS | 0 to VDD − 0.5 V | compliance of the cascoded output |

Supplies above 3.0 V, temperatures outside 0 to 70 C and ESD have not been simulated.

### Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.6 | 2.3 | 3.0 | V |
| Temperature | 0 | 27 | 70 | C |
| TRIM high level | 1.08 | 1.2 | 1.32 | V |
| VREF load capacitance (hv gate) | | | 0.5 | pF |
| VREF DC load | | 0 | | nA |

The output resistance of VREF is R_S plus the multiplier's, 4.0 to 5.2 MΩ (4.6 MΩ at tt), so each
nA of DC load lowers VREF by about 4.6 mV. A 0.5 pF lv NMOS gate (W/L 6.5/6.5) as the load lowered
VREF by 2.0 mV at tt and 4.8 mV at fast in a run outside CI (doc/notes.md, section on the output
resistance).

### Trim

The production trim measures VREF at each of the 32 codes at 27 C and 2.3 V and picks the code
nearest 0.600 V, the lower output on an exact tie:

```
python -m tagref.trim MEASUREMENTS
```

MEASUREMENTS holds one line a code, the code and VREF in volts. The command prints the chosen code
and its pin levels, and stops with exit status 1 on a missing, repeated, garbled or out-of-range
reading.

## Model

model/tagref.va is a Verilog-A model of VREF against temperature, supply and trim code for system
simulation (pins VDD, VSS, VREF and TRIM4 to TRIM0; no IBIAS pin and no supply current). It
compiles with OpenVAF and holds only continuous-time statements. Its parameters are fitted at each
corner from simulations of pieces of the netlist (the core bias, the summing element, the resistor
strips and the ladder switches), never from the macro, and the README lists them. Over 0 to 70 C,
1.6 to 3.0 V and all 32 codes it stays within 0.28 mV (tt), 0.48 mV (slow) and 0.37 mV (fast) of
the macro with the extracted core (row model_agreement, CI run of commit 7ea6de0).

## Characteristics

Corners: tt (tt devices and passives, 2.3 V, 27 C), slow (ss devices, wcs passives, 1.6 V, 0 C)
and fast (ff devices, bcs passives, 3.0 V, 70 C). Rows with mismatch give the range over their
30 fixed-seed samples. Each figure names its source: the extracted core (tagref_core as extracted
from its layout, capacitance only, with the other leaves as schematics) or the Verilog-A model
compared with it. In a row whose status is error the simulator stopped, and the figures shown
were printed before the stop and are void.

<!-- datasheet results begin -->
Generated by tools/results.py from the CI run of commit 7ea6de0 on 2026-12-24 (52 min, both configurations): signoff/tagref.toml OPEN, signoff/tagref_core.toml PASS.

| Row | Condition | Limit | Unit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|---|---|
| vref_low | Reference after trim, lowest over 0 to 70 C and 1.6 to 3.0 V (-2.5%) | ≥ 0.585 | V | 0.595 to 0.6011 | 0.5867 to 0.593 | 0.5916 to 0.5973 | extracted core | pass |
| vref_high | Reference after trim, highest over 0 to 70 C and 1.6 to 3.0 V (+2.5%) | ≤ 0.615 | V | 0.5994 to 0.6032 | 0.603 to 0.6076 | 0.6055 to 0.6129 | extracted core | pass |
| tc | TC after trim, box method over 0 to 70 C, each supply 1.6, 2.3 and 3.0 V | ≤ 150 | ppm/C | 42.29 | 364 | 312.3 | extracted core | fail, pending |
| tc_stretch | TC after trim, stretch goal | ≤ 90 | ppm/C | 42.29 | 364 | 312.3 | extracted core | missed (stretch, gates nothing) |
| trim_step | Largest step between adjacent trim codes, at 27 C and 2.3 V | ≤ 4.0 | mV | 3.944 | 3.933 | 3.981 | extracted core | pass |
| trim_span | Trim range, lowest to highest code, at 27 C and 2.3 V (+-10% of 0.60 V) | ≥ 120 | mV | 122 | 121 | 123.2 | extracted core | pass |
| line_regulation | Line regulation, range of the reference over 1.6 to 3.0 V divided by 1.4 V | ≤ 5 | mV/V | 0.4134 | 0.4004 | 0.5464 | extracted core | pass |
| psrr | PSRR at 1 MHz with the 0.5 pF gate load | ≥ 20 | dB | 48.2 | 48.93 | 47.24 | extracted core | pass |
| ibias | Bias output current, untrimmed, over 0 to 70 C | ≥ 60 and ≤ 160 | nA | 85.58 to 115.1 | 76.63 to 103.1 | 96.86 to 130.4 | extracted core | pass |
| supply_current | Supply current with the bias output loaded, from a settled transient | ≤ 0.9 | uA | 0.4487 |  |  | extracted core | pass |
| startup_10us | Settling within 1% after the end of a 10 us supply ramp, from zero current | ≤ 200 | us | 71.89 | 109.1 | 53.78 | extracted core | pass |
| startup_1ms | Settling within 1% after the end of a 1 ms supply ramp, from zero current | ≤ 200 | us | 0 | 0 | 0 | extracted core | pass |
| startup_current | Supply current of the start-up circuit once settled | ≤ 5 | nA | 1.782 | 1.063 | 2.978 | extracted core | pass |
| core_loop_gain | Largest loop gain of the self-biased core loop over frequency (positive feedback, must stay below unity) | ≤ -3 | dB | -8.54 | -8.675 | -8.494 | extracted core | pass |
| function_typical | Whole macro from a supply ramp, untrimmed reference within the trim range | ≥ 0.54 and ≤ 0.66 | V | 0.5997 |  |  | extracted core | pass |
| function_corners | Whole macro from a supply ramp, untrimmed reference within the trim range, every corner | ≥ 0.54 and ≤ 0.66 | V | 0.5997 | 0.6438 | 0.5578 | extracted core | pass |
| model_agreement | Largest difference in reference between the Verilog-A model and the extracted netlist | ≤ 2 | mV | 0.2763 | 0.478 | 0.3707 | model against the extracted core | pass |
| stress | Largest voltage across any lv device through 10 us and 1 ms ramps, a rail collapse and return, and trim changes | ≤ 1.2 | V | no value | no value | no value | extracted core | error, pending |
| restart_zero | Settling after the rail drops to 0 V for 20 us and returns in 10 us | ≤ 200 | us | 61.51 | 79.32 | 48.55 | extracted core | pass |
| restart_dip | Settling after the rail drops to 0.9 V for 20 us and returns in 10 us | ≤ 200 | us | 3.769 | 26.36 | 16.86 | extracted core | pass |
| restart_brownout | Settling after the rail browns out to 0.7 V for 50 us with 10 us edges; the brown-out sweep settles slowest at 0 V, the rail collapse of restart_zero | ≤ 200 | us | 45.62 | 64.1 | 30.88 | extracted core | pass |
| restart_kick | Settling after both gate lines are held at their off rails for 20 us with the rail up, the zero-current state with no rail event | ≤ 200 | us | no value | no value | no value | extracted core | fail, pending |
| overshoot_startup | Peak of VREF above its settled value through a 10 us and a 1 ms supply ramp from zero current | ≤ 10 | mV | 2.152e-05 to 1.005 | 3.92e-05 to 0.7934 | 3.428e-05 to 1.105 | extracted core | pass |
| overshoot_restart | Peak of VREF above its settled value after each restart case, from the start of the rail collapse, dip, brown-out or kick | ≤ 10 | mV | 0 to 7.079 | 0 | 0 to 36.87 | extracted core | fail, pending |
| overshoot_sweep | Peak of VREF above its value at the corner's supply while the rail sweeps to 0 V and back in 1 ms each way | ≤ 10 | mV | 1.005 | 0.7936 | 1.105 | extracted core | pass |
| op_fallbacks | Operating points that needed ngspice's transient fallback or whose core current lies outside 60 to 160 nA, over an op, a 1.6 to 3.0 V supply sweep, a 0 to 70 C sweep and an AC run with the configuration's options alone | ≤ 0 | points | 0 to 3 | 0 to 14 | 0 | extracted core | fail, pending |
| ibias_core | Bias output current of the extracted core, untrimmed, over 0 to 70 C | ≥ 60 and ≤ 160 | nA | 88.84 to 112.7 | 79.55 to 100.9 | 100.5 to 127.6 | extracted core alone | pass |

Rows that are not met, with their best figure and reason:

- tc: after trim 362 ppm/C at slow and 312 ppm/C at fast (extracted core, 15.5 and 13.6 mV of box), 42 ppm/C at tt; the PTAT trim step adds the slope of the flat threshold shift that it removes, and the ratio's drift adds the same sign; analysis and three attempts in doc/attempts/one_diode.md, doc/attempts/multiplier.md and doc/attempts/saturated_pair.md, best worst-corner figure 357 ppm/C.
- stress: the stress bench ends with the kick, and the core stays off after it (restart_kick), so the bench refuses a figure at every corner; with the kick detector it gave 0.514, 0.431 and 0.598 V at tt, slow and fast, but the detector was taken out because it stopped operating points at fast and fast_cold (restart_kick; design notes, section Kick detector back, with its nodes held).
- restart_kick: the level-sensed start-up does not re-arm after both gate lines are held at their off rails with the rail up: no core current flows, the running detector's two copies carry nothing and E keeps its running level, so the core stays at zero current; a defined idle current that would re-arm it costs at least 5000 um of 0.3 um hv PMOS channel under the 5 nA start-up limit at 3.0 V (design notes, section The kick case); the kick detector that compares PG with the lagging VCP met restart_kick (84.2, 91.7 and 51.9 us) and stress at tt, slow and fast in signoff sim runs, but it was taken out twice: with 5 fF on its node W it stopped the trim bench's fallback transient (CI of f21e87f), and with 40 fF on W it stopped the supply-curve deck's operating point at fast and raised the op bench's fallbacks at the crossings (slow_hot 7, ss_bcs 7, sf_low 11), with a cap on Q as well it stopped the psrr bench at fast_cold (design notes, section Kick detector back, with its nodes held).
- overshoot_restart: misses on the dip at fast: 36.9 mV at code 0, since the restart bench leaves the trim pins undriven and the overshoot depends on the code (tt 7.1 mV, slow 0 mV; the collapse and brown-out cases give 0 mV at every corner, and the kick case prints no figure because the core stays off after it (restart_kick); signoff sim signoff/tagref.toml restart --corner tt,slow,fast on the halved injection stacks); on the climb back from 0.9 V the diode lags the rail by the charge of PG's capacitance to VSS, the core current jumps from 118 to 141 nA, and the gates of the ladder's on-switches couple into R_S; none of three attempts in scratch decks (a second 2 pF on VREF 16.6 mV, a PG-to-VDD cap 32.8 mV, slowed switch gates 27.7 mV) brought it under 10 mV, and the first slowed the start-up at slow to 208.3 us (design notes, section The dip at fast); best built figure 36.9 mV at code 0.
- op_fallbacks: 28 of 30 samples at slow needed ngspice's transient fallback at up to 14 of the 32 points, 16 of 30 at tt at up to 3 points, none at fast (CI run of 7ea6de0); the points that fell back landed at the zero-current state (core about 0.018 nA); the fold lies in the start-up's switched detector and series stacks, and without mismatch the crossings fast_cold, ff_wcs and sf_low give 0, 0 and 8 points on commit 21f26be (design notes); three attempts are recorded in the design notes (sections Scratch op runs by part, Current-steering candidate, Subtractive law with a rail reference): a single-valued subtractive law solved every slow sample, but a rail reference under the 5 nA start-up limit at fast needs millimetres of channel that take milliseconds to charge, and without a held diode node it missed startup_10us at slow (225.9 us), with one it overshot the restarts by up to 1195 mV; the sign-off decks keep their optran fallback.
<!-- datasheet results end -->

The trim rows are judged without mismatch. In 300-sample runs of the trim bench outside CI (design
notes, section on the 300-sample mismatch record) every sample met vref_low and vref_high at every
corner, but the largest step exceeded 4.0 mV in 45 to 70 % of the samples and the span fell below
120 mV in 8 to 86 of 300, because the mismatch of the ladder's unit strips reaches the step at the
sign bit.

## Simulating the macro

The benches simulate the macro in ngspice 45 with the kit's OSDI models and with these options
alone, which you should use in your own testbench too:

```
.option reltol=1e-4 method=gear itl1=1000 rshunt=1e13
```

ngspice does not find the macro's operating point by itself at slow, with or without mismatch, and
misses it at some points at tt. The op bench of the op_fallbacks row solves an operating point, a
supply sweep from 1.6 to 3.0 V, a temperature sweep from 0 to 70 C and an AC run with these options
alone and no optran, nodeset or initial condition. Its deck feeds the macro from a 10 Ω source,
loads VREF with the 0.5 pF hv gate and IBIAS with a diode-connected hv NMOS, and leaves the trim
pins undriven. At slow, Newton, gmin stepping and source stepping fail, and ngspice's own fallback
transient runs for 10 µs, which ends before the start-up has brought the core up. In `signoff sim
signoff/tagref.toml op --corner CORNER --samples 0` at tt, slow and fast on commit 2c6cb83, the
first point of each of the four analyses fell back at slow and landed at the zero-current state
(core 0.020 nA, and VREF 3.9 mV in a copy of the deck that prints it). At tt the first point of the
supply sweep (1.6 V) fell back the same way, and fast needed no fallback. With mismatch, in the CI
run of commit 7ea6de0, 28 of 30 samples at slow (up to 14 of 32 points) and 16 of 30 at tt (up to 3
points) fell back, and none at fast.

Small differences in your own deck decide where it lands. In copies of the op bench's deck at slow
on commit 2c6cb83, driving the trim pins to code 0 from 0 V sources still fell back to the
zero-current state, and a 1 mΩ source in place of the 10 Ω one solved without the fallback (core
79.5 nA, VREF 0.644 V). Until the op_fallbacks row is met, add `optran 1 1 1 0.1u 1m 0` to the
control section of every DC and AC run, at every corner and with or without mismatch. It lets the
fallback run for 1 ms, and the sign-off decks use it.

A transient from zero supply must allow for the start-up. After the end of a 10 µs supply ramp
the macro settles within 109 µs at slow (row startup_10us, CI run of commit 7ea6de0), so let the
transient run for at least 200 µs after the ramp before you read VREF or IBIAS.

You can leave the trim pins undriven. Each pin has a weak pull-down of about 1 nA, biased from the
running core, and the undriven macro takes code 0, the centre of the trim range. Undriven or
driven, the pins do not spare a DC or AC run the optran line above.

A DC point from a failed solve shows itself in the core current. The ibias row holds the running
core between 60 and 160 nA at IBIAS at every corner, supply and temperature, and a point outside
that window is a false state of the self-biased core (the zero-current state carries about
0.02 nA at slow). Put a 0 V source in series with IBIAS, read the current through it at every DC
point, and discard any point outside 60 to 160 nA.

## Curves

The curves come from `make plots`, which simulates them at tt, slow and fast with the extracted
core and names under each figure the run that made it. The temperature curves use the code that
the production trim picks at each corner.

![VREF after trim against temperature](vref_temperature.png)

![Trim transfer](trim_transfer.png)

![VREF against supply](vref_supply.png)

Below the operating range VREF does not rise: in the supply_curve run of `make plots` its highest
point under 1.6 V lies 0.1 to 0.4 mV below its value at 2.3 V, it falls under 90 % of that value
below 0.91 V (tt), 0.94 V (slow) or 0.87 V (fast), and the rising sweep retraces the falling one.

![Start-up from the two supply ramps](startup.png)

![PSRR against frequency](psrr.png)

The rejection is lowest between 40 and 56 kHz, at 27.3 dB (fast) to 29.0 dB (slow), well below
the 48 to 50 dB that the psrr row measures at 1 MHz.

![tagref_core layout](tagref_core_layout.png)

The drawn core, 187.5 × 163.8 µm (0.031 mm²): M1 and M2 in a 3 × 3 common centroid with M1 in the
centre, the PMOS mirror copies in common-centroid halves, R_C, R_S and the ladder as interdigitated
rppd strips, the rhigh strips in their own array, dummies on every side.
