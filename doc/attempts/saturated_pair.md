# TC attempt 3: the multiplier with a saturated core pair

## Circuit

Attempt 2 with two changes. M1 and the eight M2 units are W/L 5/16 (80 µm² each) in place of 12/8,
which raises VGS(M1) to 129 to 184 mV at 70 C, so that M1 and M2 both saturate and the core
current's temperature ratio no longer moves with process (1.270, 1.271 and 1.271 at tt, ss and ff
with typical resistors). The multiplier is 1.775 (R_A 31 strips, R_B 40), which balances the
signed-off corners against the crossed ones. The mixes are solved again, R_C 5 % and R_S about
25 % rhigh by value, for a slope of −25 µV/K at tt, which centres the trimmed boxes of slow and
fast between the ±2.5 % limits. This is the circuit in spice/tagref_core.spice.

## Runs

The same commands as attempt 1, on the project as it stands, before the core was drawn (schematic
core). With the extracted core the trim bench gives 362 ppm/C at slow and 313 ppm/C at fast.

| Corner | Untrimmed VREF at 27 C, 2.3 V | Trim code | Trimmed range over 0 to 70 C, 1.6 to 3.0 V | TC after trim |
|---|---|---|---|---|
| tt | 0.6000 V | | | |
| slow | 0.6431 V (+43.1 mV) | −11 | 0.5900 to 0.6055 V | 362 ppm/C |
| fast | 0.5565 V (−43.5 mV) | +11 | 0.5951 to 0.6089 V | 316 ppm/C |
| ss, bcs passives | 0.6430 V (+43.0 mV) | | | |
| ff, wcs passives | 0.5560 V (−44.0 mV) | | | |

The same circuit nulled at 35 C (multiplier 1.75, before the tilt) gave 321 ppm/C at slow and
357 ppm/C at fast, with the trimmed range 0.5907 to 0.6044 V and 0.5948 to 0.6103 V.

## Analysis

Nulled at 35 C, the untrimmed slope at slow and fast fell from −0.11 and +0.15 mV/K to −0.04 and
+0.05 mV/K, and the untrimmed box to 3.0 and 3.8 mV. What is left after trim is mostly the PTAT trim itself:
removing 43 mV at 27 C adds 43 mV·70 K/300 K ≈ 10 mV of box, which alone is 240 ppm/C. The row
needs at most 6.3 mV, so with this trim it would need an untrimmed offset below about 27 mV at
slow and fast. The threshold shift of the multiplied lv NMOS is 1.75 × ±25 mV, and every element
tried that lowers it raises the ratio's corner shift by as much (doc/notes.md). A trim step that
is not PTAT would not stay within the 3.87 to 4.0 mV step window over the corners, because only a
resistor ratio times U_T ln 8 is free of the device corners. The tilt trades TC between the two
corners (the larger of the two is 357 ppm/C untilted and 362 ppm/C tilted) for 2 to 3 mV more room
on the accuracy rows. The row stays open, and a second trim at a second temperature is the remedy.
