# TC attempt 1: one lv diode as the summing element

## Circuit

The first cut of tagref_core: M_S is one diode-connected lv NMOS of W/L 12/20 at the bottom of
the ladder, R_S is 87 % rhigh and R_C 5 % rhigh by value, and the core pair M1 and M2 is W/L 12/8.
The netlist is spice/tagref_core.spice as of commit e1332b2. VREF is loaded by 0.5 pF of hv gate.

## Runs

With that netlist in a copy of the project:

```
signoff sim signoff/tagref.toml spread --corner C --at vdd=2.3     (C = tt, slow, fast)
signoff sim benches/crossings.toml spread --corner C               (C = ss_bcs, ff_wcs)
signoff sim signoff/tagref.toml trim --corner C --samples 0        (C = slow, fast)
```

| Corner | Untrimmed VREF at 27 C, 2.3 V | Trim code | Trimmed range over 0 to 70 C, 1.6 to 3.0 V | TC after trim |
|---|---|---|---|---|
| tt | 0.6004 V | | | |
| slow | 0.6717 V (+71.7 mV) | −16 | 0.5949 to 0.6156 V | 482 ppm/C |
| fast | 0.5194 V (−80.6 mV) | +15 | 0.5724 to 0.5915 V | 441 ppm/C |
| ss, bcs passives | 0.5660 V (−34.0 mV) | | | |
| ff, wcs passives | 0.6279 V (+27.9 mV) | | | |

## Analysis

The untrimmed output lies beyond the ±62 mV that the ladder reaches, so the trim stops at its end
codes and leaves up to 28 mV of error as well as the slope. The shift is the threshold shift of
M_S (about ±21 mV) plus the shift of R_S/R_C. Because one diode extrapolates to only about 0.34 V
at 0 K, the TC null needs a large rhigh difference between the mixes (ρ ≈ 0.8), and the wcs and
bcs corners, which move rhigh by ±25 % and rppd by ±10 %, then move the ratio by about 0.136·ρ,
some 50 mV of VREF in the same direction as the threshold.
