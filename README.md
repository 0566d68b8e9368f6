# tagref

tagref is a trimmed nanopower voltage and current reference, a hard macro on IHP SG13G2 for the
power path of a passive HF RFID tag. From the limited rectifier rail (1.6 to 3.0 V, 0 to 70 C) it
gives the tag's regulators a 0.60 V reference and a 100 nA bias current, and it draws under
0.9 µA. The core is a self-biased beta multiplier in weak inversion. Its summing and core
resistors are each rhigh in series with rppd in different proportions, so that the drift of their
ratio nulls the first-order TC of the output. The summing element is a VGS multiplier, and a 5-bit
ladder in the summing resistor trims the output over ±10 %.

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

VREF = (1 + R_A/R_B)·VGS(M_S) + (R_S/R_C)·I·R_C, where the core sets I·R_C to about 1.28·U_T·ln 8
(M1 and M2 run near moderate inversion). The multiplier is 1.775, R_C is 5 % rhigh and R_S about
25 % rhigh by value. All pins low (or undriven) give the centre code, and the code is two's
complement (TRIM4 is the sign bit).

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.6 to 3.0 V | limited rectifier rail |
| VSS | ground | 0 V | |
| VREF | output | 0.60 V | reference into at most 0.5 pF of hv gate with no DC path; output resistance 4.0 to 5.2 MΩ (4.6 MΩ at tt), so each nA of DC load lowers VREF by 4.6 mV |
| IBIAS | output | 100 nA sourced | into a diode-connected NMOS, compliance 0 to VDD − 0.5 V |
| TRIM4 to TRIM0 | input | 0 or 1.2 V | static trim code, read by hv gates, low when undriven |

VREF must drive hv (thick-oxide) gates only. An lv gate leaks through its oxide: a 0.5 pF lv NMOS
gate (W/L 6.5/6.5) as the load lowered VREF at 27 C by 2.0 mV at tt and 4.8 mV at fast and cut the
trim span to 119.6 mV at tt and 117.2 mV at fast, below the 120 mV that the specification asks
(trim and spread benches with that load, run outside CI, doc/notes.md).

| Block | Contents |
|---|---|
| tagref_core | M1 and M2 (1:8, lv, W/L 5/16), R_C, hv PMOS mirrors with hv cascodes, hv NMOS cascodes, two 25 nA cascode-bias branches, the VGS multiplier (M_S, R_A, R_B, a 0.6 pF clamp), R_S with the five ladder segments, the IBIAS copy; drawn in KLayout (layout/tagref_core.py, 0.031 mm²) |
| tagref_trim | five hv NMOS ladder switches, each driven to VDD or VSS by its own hv input stage, and a weak pull-down on each pin |
| tagref_startup | two rail-limited hv PMOS stacks into NG and into the NMOS cascode line VCN behind hv NMOS switches; a running detector (a cascoded copy of the PMOS mirror against a copy of M1) that opens them once the core carries a fifteenth of the injection; 1.1 to 3.0 nA once the core runs |
| tagref_filter | 2 pF cap_cmim at VREF |

![tagref_core layout](doc/tagref_core_layout.png)

## Results

The figures below come from the CI run named under the table, on the kit's corners tt (2.3 V,
27 C), slow (ss, wcs, 1.6 V, 0 C) and fast (ff, bcs, 3.0 V, 70 C), with 30 fixed-seed mismatch
samples where a row asks for them. tagref_core is simulated as extracted from its layout
(capacitance only), and the other leaves as schematics with junction areas and estimated wire
loads. Every row but model_agreement judges the transistor netlist, and model_agreement compares
the Verilog-A model with it. Rows that are not met stand in signoff/pending with their reasons.
The rows stress, restart_zero, restart_dip, restart_brownout, restart_kick, overshoot_startup,
overshoot_restart, overshoot_sweep, op_fallbacks and ibias_core are the project's own.

Every locked row but tc is met at every corner. Every deck runs with the configuration's options
alone. The start-up injects a limited current into NG and a smaller one into the NMOS cascode
line, switched off by level once the core's own current passes a fifteenth of the injection, so
VREF overshoots the supply ramps and the rail sweep by at most 1.2 mV. It does not re-arm after a
kick that holds both gate lines at their off rails with the rail up. A kick detector that compares
PG with the lagging cascode line met the kick rows, but it stopped the trim bench's fallback
transient and, with a capacitor on its node, the operating point of a supply sweep at fast, so it
is not in the design (design notes, section Kick detector back, with its nodes held).
restart_kick, stress, which ends with the kick, and overshoot_restart stand in signoff/pending;
the last also misses on the dip at fast, by 36.9 mV at code 0 (the restart bench leaves the pins
undriven), which comes from the core and the ladder switches. At slow, with or without mismatch,
the macro's operating point fails Newton, gmin and source stepping, so every sign-off DC and AC
deck lets ngspice's fallback transient run for 1 ms, and op_fallbacks stands in signoff/pending
after three recorded attempts (design notes, section Operating point without a hint).
Every DC and AC bench prints the core current beside
its figures and refuses a point outside 60 to 160 nA.
In a row whose status is error, the figures shown were
printed before the simulator stopped, and signoff voids them. The trimmed TC is 42 ppm/C at tt, but 362 ppm/C at slow
and 313 ppm/C at fast: a single PTAT trim at 27 C adds a slope when it removes the ±43 mV by which
the untrimmed output moves at those corners. The analysis and three recorded attempts are in
doc/attempts/, and the corner spread of the summing elements that were compared is in
doc/notes.md. The worst of the 30 trimmed samples lie 1.7 mV (slow) and 2.1 mV (fast) inside the
±2.5 % limits.

<!-- results begin -->
Generated by tools/results.py from the CI run of commit 7ea6de0 on 2026-12-24 (52 min, both configurations): signoff/tagref.toml OPEN, signoff/tagref_core.toml PASS.
Every figure simulates tagref_core as extracted from its layout (capacitance only), with the
other leaves as schematics.

| Row | Limit | Unit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| vref_low | ≥ 0.585 | V | 0.595 to 0.6011 | 0.5867 to 0.593 | 0.5916 to 0.5973 | pass |
| vref_high | ≤ 0.615 | V | 0.5994 to 0.6032 | 0.603 to 0.6076 | 0.6055 to 0.6129 | pass |
| tc | ≤ 150 | ppm/C | 42.29 | 364 | 312.3 | fail, pending |
| tc_stretch | ≤ 90 | ppm/C | 42.29 | 364 | 312.3 | missed (stretch, gates nothing) |
| trim_step | ≤ 4.0 | mV | 3.944 | 3.933 | 3.981 | pass |
| trim_span | ≥ 120 | mV | 122 | 121 | 123.2 | pass |
| line_regulation | ≤ 5 | mV/V | 0.4134 | 0.4004 | 0.5464 | pass |
| psrr | ≥ 20 | dB | 48.2 | 48.93 | 47.24 | pass |
| ibias | ≥ 60 and ≤ 160 | nA | 85.58 to 115.1 | 76.63 to 103.1 | 96.86 to 130.4 | pass |
| supply_current | ≤ 0.9 | uA | 0.4487 |  |  | pass |
| startup_10us | ≤ 200 | us | 71.89 | 109.1 | 53.78 | pass |
| startup_1ms | ≤ 200 | us | 0 | 0 | 0 | pass |
| startup_current | ≤ 5 | nA | 1.782 | 1.063 | 2.978 | pass |
| core_loop_gain | ≤ -3 | dB | -8.54 | -8.675 | -8.494 | pass |
| function_typical | ≥ 0.54 and ≤ 0.66 | V | 0.5997 |  |  | pass |
| function_corners | ≥ 0.54 and ≤ 0.66 | V | 0.5997 | 0.6438 | 0.5578 | pass |
| model_agreement | ≤ 2 | mV | 0.2763 | 0.478 | 0.3707 | pass |
| stress | ≤ 1.2 | V | no value | no value | no value | error, pending |
| restart_zero | ≤ 200 | us | 61.51 | 79.32 | 48.55 | pass |
| restart_dip | ≤ 200 | us | 3.769 | 26.36 | 16.86 | pass |
| restart_brownout | ≤ 200 | us | 45.62 | 64.1 | 30.88 | pass |
| restart_kick | ≤ 200 | us | no value | no value | no value | fail, pending |
| overshoot_startup | ≤ 10 | mV | 2.152e-05 to 1.005 | 3.92e-05 to 0.7934 | 3.428e-05 to 1.105 | pass |
| overshoot_restart | ≤ 10 | mV | 0 to 7.079 | 0 | 0 to 36.87 | fail, pending |
| overshoot_sweep | ≤ 10 | mV | 1.005 | 0.7936 | 1.105 | pass |
| op_fallbacks | ≤ 0 | points | 0 to 3 | 0 to 14 | 0 | fail, pending |
| ibias_core | ≥ 60 and ≤ 160 | nA | 88.84 to 112.7 | 79.55 to 100.9 | 100.5 to 127.6 | pass |
<!-- results end -->

The margin rows vref_sigma, vref_low_margin and vref_high_margin were added after that run and are
not in the table yet. The worst figures for them come from the same design and seeds.
vref_high_margin's figure is 0.6129 V at fast, from the trim bench in that run. vref_sigma's is
6.64 to 7.02 mV, from `signoff sim signoff/tagref.toml spread --corner tt,slow,fast --samples 30`.
vref_low_margin's is 0.5867 V at slow, also from the trim bench in that run. The last two stand in
signoff/pending.

## Datasheet

doc/datasheet.md holds the pins, the conditions of use, every row at each corner with its source,
and the main curves (`make plots`).

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with the kit's OSDI models, OpenVAF,
KLayout, Magic and netgen, Python 3.11 and the `signoff` command, which is the project's sign-off.
`signoff run` prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

Draw the core and simulate the macro at the typical corner (installs the Python package first):

```
make sim
```

Run every test, the unit tests and then `signoff run` on each configuration in signoff/:

```
make test
```

CI runs `.ci/run`, which checks the tools and calls `make test`.

Runs too long for CI are make targets, and their results are in doc/notes.md:

| Target | Run |
|---|---|
| `make brownout` | the brown-out depth sweep, 0 to 1.5 V for 50 µs, at tt, slow and fast |
| `make mismatch` | the bias and trim benches with 300 fixed-seed samples at each corner |
| `make records` | the model records: the fitted model's trim transfer, production trim and trimmed box on a fine grid, at tt, slow, fast and the seven crossing corners |
| `make records-mismatch` | the model records with 300 fixed-seed samples at tt, slow and fast |
| `make png` | the layout picture in doc/ |
| `make plots` | the curves in doc/ (8 minutes on one core) |

`signoff sim benches/design.toml BENCH --corner NAME` runs a bench at a crossing corner
(slow_hot, fast_low, fast_cold, ss_bcs, ff_wcs, sf_low, fs_low).

| Path | Contents |
|---|---|
| spice/ | one leaf a file (tagref_startup, tagref_core, tagref_trim, tagref_filter) and the top level tagref |
| layout/ | the KLayout script that draws tagref_core, and its picture script |
| benches/ | ngspice decks, one a bench, and the configurations of the runs and curves outside CI |
| model/ | the Verilog-A model of the macro |
| tagref/ | the production trim selection and command, the command benches (trim, loop, stress, model, model_records), the model's fits and the summary of the model records |
| signoff/ | the sign-off configurations (tagref, and tagref_core for the drawn core), the copy of the locked limits and the pending list |
| doc/ | the design review, the design notes, the TC attempts, the layout picture and the curves |
| tools/ | the generator of the results table above, and the curve scripts in tools/plots |

## Trim

The production trim (tagref.trim) measures VREF at each of the 32 codes at 27 C and 2.3 V and
picks the code nearest 0.600 V. An exact tie goes to the code whose output is lower, and a missing
or unreadable measurement stops it with an error. The trim bench runs it on the simulated macro at
every corner and mismatch sample, in one ngspice session for the 32 operating points, then sweeps
0 to 70 C at 1.6, 2.3 and 3.0 V at the chosen code.

On the tester, the same selection runs as a command on a plain file of the 32 readings, one line a
code with the code (−16 to 15) and VREF in volts, `#` starting a comment:

```
python -m tagref.trim MEASUREMENTS
```

It prints the chosen code, its reading and the pin levels (for example `pins = TRIM4=1 TRIM3=1
TRIM2=1 TRIM1=0 TRIM0=1` for code −3). A missing, repeated or garbled line, a code outside −16 to
15, or a reading outside 0.3 to 0.9 V (an open or shorted contact) stops it with a message and
exit status 1. tests/cases/trim_files/ holds a clean file and one file for each of those faults.

## Model

model/tagref.va is a Verilog-A model of VREF for system simulation. It compiles with OpenVAF into
an OSDI library that ngspice loads with `pre_osdi` in its control section, and it holds only
continuous-time statements, so it serves in DC, AC and transient runs. It has no IBIAS pin and
draws no supply current.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | VDD enters only through the line regulation |
| VREF | output | the reference behind the output resistance rout |
| TRIM4 to TRIM0 | input | high above vpin (0.6 V), through a tanh 20 mV wide, each pulled down by 1 GΩ |

The model follows the principle of the design. The core current is I = k_core(T)·U_T·ln 8 / R_C(T),
and the summing element is the VGS multiplier, which holds m·VGS(M_S) while its divider R_A + R_B
takes its share of I ahead of M_S. Then

VREF = m·VGS(T, I_MS) + I·(R_S(T) + R_ladder(T, code) + R_switches(code)) + line·(VDD − vdd_ref)

with VGS = vgs0 + vgs_tc1·ΔT + vgs_tc2·ΔT² + n·U_T·ln(I_MS / 100 nA) and ΔT = T − 27 C. R_S and
R_C are each their value at 27 C times their mix of rhigh and rppd, and each kind drifts by its
own first- and second-order coefficients. The ladder is in R_C's mix, as the design keeps it. The
segments of n16 to n1 units are in circuit while their switches are off, and a switch that is on
adds rsw for each unit of its segment. A DC load current at VREF lowers it by the current times
rout.

| Parameter | Meaning | tt | slow | fast |
|---|---|---|---|---|
| vgs0 | VGS of M_S at 27 C and 100 nA (V) | 0.12809 | 0.15267 | 0.10399 |
| vgs_tc1, vgs_tc2 | its slope (V/K) and curvature (V/K²) | −0.807e-3, −0.639e-6 | −0.809e-3, −0.642e-6 | −0.804e-3, −0.586e-6 |
| slope | slope factor n of M_S | 1.359 | 1.346 | 1.370 |
| mult, rdiv | multiplier m and R_A + R_B (Ω) | 1.7759, 15.56e6 | 1.7760, 19.44e6 | 1.7754, 11.68e6 |
| kcore, kcore_tc1, kcore_tc2 | I·R_C in units of U_T·ln 8, and its drift | 1.2135, 0.160e-3, 1.39e-6 | 1.2039, 0.141e-3, 1.23e-6 | 1.2247, 0.188e-3, 1.61e-6 |
| rs, rs_rhigh | R_S (Ω) and its rhigh share by value | 3.271e6, 0.2759 | 3.732e6, 0.3021 | 2.810e6, 0.2410 |
| rc, rc_rhigh | R_C (Ω) and its rhigh share by value | 666.6e3, 0.0529 | 738.2e3, 0.0596 | 595.0e3, 0.0446 |
| rhigh_tc1, rhigh_tc2 | rhigh drift (1/K, 1/K²) | −2.302e-3, 2.19e-6 | −2.299e-3, 2.10e-6 | −2.299e-3, 2.10e-6 |
| rppd_tc1, rppd_tc2 | rppd drift (1/K, 1/K²) | 0.165e-3, 0.42e-6 | 0.166e-3, 0.40e-6 | 0.165e-3, 0.40e-6 |
| unit, n16 to n1 | ladder unit (Ω) and the segments in units | 40.24e3, 16.00 to 1.00 | 44.54e3, 16.00 to 1.00 | 35.94e3, 16.00 to 1.00 |
| rsw | switch on-resistance per unit of its segment (Ω) | 29.2 | 31.6 | 27.0 |
| line, vdd_ref | line regulation (V/V) about vdd_ref (V) | 0.367e-3, 2.3 | 0.366e-3, 2.3 | 0.397e-3, 2.3 |
| rout | output resistance at 27 C and code 0 (Ω) | 4.62e6 | 5.24e6 | 4.01e6 |

The model bench (`signoff sim signoff/tagref.toml model --corner NAME`) fits every parameter at the
run's corner from pieces cut out of the simulated netlist, with tagref_core as extracted from its
layout, and never from the macro that it compares the model with. It simulates the pieces in one
ngspice session:

| Piece | Contents | Gives |
|---|---|---|
| core bias | tagref_core less R_S, the ladder and the element, with tagref_startup, the summing copy into 0.6 V; 0 to 70 C, 1.6 to 3.0 V | kcore and its drift, with R_C |
| element | M_S, R_A and R_B fed 40 to 180 nA; 0 to 70 C | vgs0, its drift, slope, mult |
| strips | the rhigh and the rppd strips of each chain apart, at 100 nA; 0 to 70 C | every resistor value, share and drift |
| switches | the five ladder switches of tagref_trim, their gates at VDD | rsw |

VGS is fitted within about ±10 % of the operating current of M_S at each temperature, where the
model is used. The line coefficient is the slope against VDD of the pieces added up at code 0.
The bench then runs the macro and the model at all 32 codes over 0 to 70 C (10 C steps) and 1.6,
2.3 and 3.0 V, and prints error_mv, the largest difference between them, with fit_mv (the model
against the pieces added up), core_min_na (the smallest core current of the macro run) and every
parameter. A simulation that fails, a table that cannot be read, a piece whose core does not run
or a fit that its data cannot decide stops the bench with a non-zero exit.

| Corner | error_mv | fit_mv | Worst point |
|---|---|---|---|
| tt | 0.276 | 0.140 | code −16, 0 C, 3.0 V |
| slow | 0.478 | 0.101 | code 14, 10 C, 1.6 V |
| fast | 0.371 | 0.325 | code 15, 70 C, 1.6 V |

The parameters and errors above come from the model bench on commit 2c6cb83, whose netlist is
that of the CI run of commit 7ea6de0 that fills the results table, and each error_mv equals that
run's model_agreement. tt and fast come from `signoff sim signoff/tagref.toml model --corner
tt,slow,fast -j 2`, where they took 2.7 and 9.6 minutes. At slow 30 of the 32 codes open with the
1 ms fallback transient, and that run stopped at signoff's 30-minute limit. The slow figures come from
the bench's own command (`python3 -m tagref.model_bench`) in the environment that signoff sets for
that corner, which took 40 minutes on one core, and the configuration now gives the bench a
longer limit (minutes = 60).
