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
resistor ratio times U_T·ln 8, about 3.94 mV. The start-up injects current until the core runs and
re-arms when the rail collapses.

| Block | Contents |
|---|---|
| tagref_core | M1 and M2 (lv, W/L 5/16), R_C, hv PMOS mirrors with hv cascodes, hv NMOS cascodes, cascode-bias branches, the VGS multiplier (M_S lv 12/20, R_A, R_B, 0.6 pF clamp), R_S with the ladder segments, the IBIAS copy; drawn, 187.5 × 163.8 µm |
| tagref_trim | five hv NMOS ladder switches, each with its own hv input stage, and a weak pull-down on each pin |
| tagref_startup | idle and stall detectors that pull PG into NG or push current into NG |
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
1.6 to 3.0 V and all 32 codes it stays within 0.13 mV (tt), 0.12 mV (slow) and 0.30 mV (fast) of
the macro with the extracted core (`signoff sim signoff/tagref.toml model --corner tt,slow,fast`,
row model_agreement).

## Characteristics

Corners: tt (tt devices and passives, 2.3 V, 27 C), slow (ss devices, wcs passives, 1.6 V, 0 C)
and fast (ff devices, bcs passives, 3.0 V, 70 C). Rows with mismatch give the range over their
30 fixed-seed samples. Each figure names its source: the extracted core (tagref_core as extracted
from its layout, capacitance only, with the other leaves as schematics) or the Verilog-A model
compared with it.

<!-- datasheet results begin -->
<!-- datasheet results end -->

## Curves

The curves come from `make plots`, which simulates them at tt, slow and fast with the extracted
core and names under each figure the run that made it. The temperature curves use the code that
the production trim picks at each corner.

![VREF after trim against temperature](vref_temperature.png)

![Trim transfer](trim_transfer.png)

![VREF against supply](vref_supply.png)

Below the operating range VREF rises before it collapses. Under about 1.22 V (tt), 1.36 V (slow)
or 1.05 V (fast) it steps up, to as much as 89 mV (tt), 117 mV (slow) and 55 mV (fast) above its
value at 2.3 V, and it falls under 90 % of that value below 0.87 to 0.94 V. The step lies 20 to
30 mV higher on the rising sweep than on the falling one, and the 1 ms ramp of the start-up
figure passes through the same region.

![Start-up from the two supply ramps](startup.png)

![PSRR against frequency](psrr.png)

The rejection is lowest between 45 and 56 kHz, at 26.7 dB (fast) to 28.5 dB (slow), well below the
47 dB that the psrr row measures at 1 MHz.

![tagref_core layout](tagref_core_layout.png)

The drawn core, 187.5 × 163.8 µm (0.031 mm²): M1 and M2 in a 3 × 3 common centroid with M1 in the
centre, the PMOS mirror copies in common-centroid halves, R_C, R_S and the ladder as interdigitated
rppd strips, the rhigh strips in their own array, dummies on every side.
