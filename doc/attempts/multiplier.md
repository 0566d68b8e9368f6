# TC attempt 2: a VGS multiplier as the summing element

## Circuit

M_S (lv NMOS 12/20) with R_A from its drain to its gate and R_B from its gate to VSS, both cut
from one rhigh unit strip (32 and 40 strips), so the element holds 1.8·VGS. R_C is 5 % rhigh and
R_S about 21 % rhigh by value, solved for the TC null near 35 C at tt. The core pair is still
W/L 12/8. The ladder stays in R_C's mix. VREF is loaded by 0.5 pF of hv gate.

## Runs

With that netlist in a copy of the project, the same commands as attempt 1.

| Corner | Untrimmed VREF at 27 C, 2.3 V | Trim code | Trimmed range over 0 to 70 C, 1.6 to 3.0 V | TC after trim |
|---|---|---|---|---|
| tt | 0.5999 V | | | |
| slow | 0.6421 V (+42.1 mV) | −11 | 0.5882 to 0.6062 V | 420 ppm/C |
| fast | 0.5598 V (−40.2 mV) | +10 | 0.5937 to 0.6148 V | 490 ppm/C |
| ss, bcs passives | 0.6399 V (+39.9 mV) | | | |
| ff, wcs passives | 0.5622 V (−37.8 mV) | | | |

## Analysis

The multiplier raises the element's 0 K intercept to about 0.6 V, so a small rhigh difference
(ρ ≈ 0.16) nulls the TC and the ratio's corner shift falls to a few mV. The untrimmed output is now
within reach at every corner and crossing. The trimmed TC is still far above 150 ppm/C, for two
reasons that add at both corners:

- The trim step is PTAT, so removing a flat shift ΔV at 27 C adds a slope ΔV/T0: 43 mV gives
  −0.14 mV/K at slow and +0.14 mV/K at fast, about 10 mV of box.
- The untrimmed output already slopes the same way (−0.11 mV/K at slow, +0.15 mV/K at fast). A
  split run (ss devices with typical resistors, tt devices with wcs resistors) showed that
  −0.09 mV/K of it comes from the devices, not from the resistor ratio. The core current's
  temperature ratio i(70 C)/i(0 C) was 1.251, 1.265 and 1.286 at ss, tt and ff: M1 sits at a VGS of
  only 56 to 107 mV at 70 C, below the 4 U_T that weak-inversion saturation needs, and its
  drain-voltage dependence differs from that of M2 by process.
