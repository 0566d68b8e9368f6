Design review
=============

The plan was reviewed before the first circuit, by hand calculation and without simulation.
Each finding below has its failing case, its severity, the fix taken into the design and the
bench or run that covers it. A finding whose row is still open is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - M1 and M2 share the substrate, so I·R_C = U_T·ln 8 (53.8 mV) and not n·U_T·ln 8. With
       R_C sized for the latter the core runs at 73 nA, 55 nA at slow and 0 C, below 60 nA, and
       the trim step and VREF fall with it.
     - serious
     - R_C = 615 kΩ, so that the core runs at about 100 nA. The ladder step is (u/R_C)·U_T·ln 8.
     - bias, function and trim benches (rows ibias, function_typical, trim_step, trim_span)
   * - R2
     - A switch resistance of 5 % of its segment leaves a span of 115.7 mV at slow, and unequal
       source voltages push the carry step past 4 mV.
     - serious
     - Switch resistance at most 0.5 % of its segment at slow and 1.6 V, scaled with weight.
     - trim bench at every corner (rows trim_step, trim_span)
   * - R3
     - lv switch gates driven from the 1.2 V domain see up to 1.32 V, above the 1.2 V allowed
       for lv devices, and more during ramps and rail collapses.
     - serious
     - hv NMOS switches, each driven to VDD or VSS by its own hv input stage. No lv gate sees a
       pin.
     - stress bench (project row stress, at most 1.2 V across any lv device)
   * - R4
     - All pins low gives the top of an unsigned ladder, 0.663 V, before the digital supply is
       up.
     - serious
     - Bit 4 is inverted, so the code is two's complement and pins low give the centre code.
       Every pin has a weak pull-down.
     - function bench with the pins undriven (rows function_typical, function_corners)
   * - R5
     - The start-up's own current cannot be measured in a deck that includes the top cell,
       because device currents cannot be probed in sign-off runs.
     - moderate
     - The start-up benches instantiate the four leaves and feed the start-up through its own
       0 V sources.
     - startup_fast bench (row startup_current)
   * - R6
     - Settling measured against the run's own last value passes a core that never starts.
     - moderate
     - The start-up benches print no settling time unless the final VREF lies in 0.54 to 0.66 V.
     - startup benches, and the planted fault tests/faults/startup_vcn_switch.patch
   * - R7
     - One branch that stacks both cascode biases needs about 1.9 V at slow and 0 C, so the
       cascodes drop out at 1.6 V.
     - serious
     - Two cascode-bias branches of 25 nA each. The PMOS bias is a narrow, long hv diode that
       keeps 0.2 V across each mirror device at slow and 1.6 V.
     - line and bias benches at slow (rows line_regulation, ibias)
   * - R8
     - A bench of the core with no start-up can stay on the zero-current solution.
     - serious
     - Every bench instantiates the start-up, and every DC and AC bench prints the core current.
     - core_na figure of every DC and AC bench; the extracted-core bench is not built yet
   * - R9
     - A single PTAT trim turns a corner shift of VGS(M_S) into TC, about 180 ppm/C at slow and
       fast with ±22 mV.
     - serious
     - The untrimmed corner spread was measured first (doc/notes.md) and M_S is long. The row
       is still open at slow and fast.
     - spread bench; trim bench (row tc)
   * - R10
     - A first-order TC nulled at 27 C leaves a wider parabola over 0 to 70 C than one nulled
       at 35 C.
     - minor
     - R_S is sized for the null near 35 C. Trim stays at 27 C.
     - spread and trim benches (row tc)
   * - R11
     - C_F = 4 pF gives a 22 µs time constant at slow and uses the whole settling budget.
     - moderate
     - C_F = 2 pF.
     - startup benches at slow (rows startup_10us, startup_1ms); psrr bench
   * - R12
     - A trim search with a transient for each code does not fit the CI time.
     - minor
     - The trim bench runs one ngspice session for the 32 operating points.
     - CI time in the README
   * - R13
     - An lv NMOS 12/20 diode at a PTAT 100 nA moves by about +25 mV at ss and −24 mV at ff,
       flat over 0 to 70 C. The ladder adds a PTAT voltage, so removing 24 mV at 27 C leaves
       5.5 mV of box.
     - serious
     - The threshold-setting device stays a long lv NMOS (12/20). The part of the trimmed box
       that the PTAT trim adds is recorded as a floor, and the row tc stays open at slow and
       fast.
     - trim bench at slow and fast; doc/attempts/ (three records)
   * - R14
     - The ratio error ε·V_P carries the ratio's drift, and the PTAT trim does not, which adds a
       slope of the same sign as R13 at slow and fast. The design notes said that the ratio part
       trims out.
     - serious
     - Notes corrected. A split run (doc/attempts/, attempt 2) also showed a device part of
       the untrimmed slope: M1 sat at 56 to 107 mV of VDS at 70 C, out of weak-inversion
       saturation, so the core pair is now W/L 5/16, which saturates.
     - trim bench at slow and fast; spread bench at the crossings
   * - R15
     - One diode as the summing element leaves the untrimmed output at +72/−78 mV at slow and
       fast, beyond the ladder's ±62 mV.
     - serious
     - A VGS multiplier of 1.775 (M_S 12/20, R_A 31 and R_B 40 rhigh strips from one unit), R_C
       5 % and R_S about 25 % rhigh by value. The untrimmed output is +43, −44 mV at worst over
       slow, fast and the crossed passives (doc/notes.md).
     - spread bench; rows vref_low, vref_high, function_corners at slow and fast
   * - R16
     - VREF's output resistance is about R_S, so a leaky lv gate load moves VREF by millivolts,
       and the benches loaded VREF with an ideal capacitor.
     - serious
     - Every bench loads VREF with 0.5 pF of hv gate (W/L 16/10, no DC path). The pin table
       states the load and the output resistance (4.0 to 5.2 MΩ, spread bench), and one
       recorded run with an lv gate load gives its shift.
     - every bench; spread bench (rout_mohm); the lv-load run in doc/notes.md
   * - R17
     - A 50 µs brown-out to a depth between 0 and 0.9 V stopped ngspice's transient at tt.
     - moderate
     - The stop was numerical, on the return ramp while the injector switched on. The restart
       and brown-out decks set abstol = 1e-15 and chgtol = 1e-16. The depth sweep (0 to 1.5 V)
       ran with no stop at tt and slow, and its worst depth, 0.7 V, is the third restart case.
     - make brownout; row restart_brownout
   * - R18
     - The idle detector's pull-down XMLKX is an off transistor, so re-arming rests on a leakage
       that falls by decades at ss and 0 C. A rail collapse re-arms through XMSEN's junction, but
       a core held in its zero-current state for 20 µs with the rail up stayed off for the rest of
       the restart bench at tt, slow and fast, and in a 20 ms run re-armed after 3.7 ms at tt,
       1.3 ms at fast and not at all at slow.
     - serious
     - XMLKX is replaced by XMPDX, driven from Z. A 1/33 lv copy of M1 holds Z at VSS while the
       core runs. When NG falls, XMDMP moves the charge of a 75 fF reservoir onto Z, and gate
       tunnelling through three 1 µm² lv PMOS holds the reservoir up with no bias. The kicked core
       settles in 73.8, 79.2 and 60.6 µs at tt, slow and fast, and the settled start-up current
       rises to 1.05, 0.92 and 1.28 nA. The level-sensed start-up of R32 later replaced this
       circuit, which does not re-arm after the kick (R26).
     - row restart_kick (restart bench) with restart_zero, restart_dip and restart_brownout at
       every corner; the design notes, sections Idle detector's pull-down and Brown-out sweep
   * - R19
     - M_S carries I − VGS/R_B, which rises faster than PTAT, so more rhigh is needed in R_S.
     - moderate
     - The mixes were solved with the real divider (R_B 8.8 MΩ, about 14 nA).
     - spread bench at the crossings
   * - R20
     - The accuracy budget allowed 6.3 mV of TC while the trimmed box at slow and fast is 12 to
       17 mV.
     - moderate
     - The TC at tt is tilted to −25 µV/K, which centres the trimmed slow and fast boxes between
       the ±2.5 % limits. The margins are measured, not budgeted (trim bench, 30 samples, and the
       300-sample record in doc/notes.md).
     - rows vref_low and vref_high at slow and fast
   * - R21
     - The principle, the model and the R_out and settling lines still described one diode.
     - moderate
     - The README and the pin table describe the multiplier and its output resistance. The model
       is not built yet.
     - model bench (pending)
   * - R22
     - A multiplier clamps its drain only after its gate charges through R_A, so a start-up
       kick could drive the lv M_S drain above 1.2 V.
     - moderate
     - XCM, 0.6 pF of cap_cmim from the drain of M_S to its gate.
     - row stress
   * - R23
     - R_A + R_B in rppd would take most of the core area.
     - minor
     - R_A and R_B are rhigh strips of 0.5 µm. The drawn core is 0.031 mm².
     - layout (signoff/tagref_core.toml)
   * - R24
     - Over 300 samples vref_low holds by 0.09 mV at slow (0.2 mV in the 30 samples of CI). The
       untrimmed σ is 6.6 mV, so the ±43 mV corner shift plus 3σ reaches the ladder's ±62 mV.
     - serious
     - Rows vref_sigma (σ of the untrimmed VREF at 27 C and 2.3 V, at most 4.5 mV),
       vref_low_margin (at least 0.587 V) and vref_high_margin (at most 0.613 V) now run with 30
       samples at tt, slow and fast. The mismatch budget was measured first (design notes,
       section Mismatch budget). The area change it points to is not built yet, so vref_sigma
       (6.64 to 7.02 mV) and vref_low_margin stand in signoff/pending.
     - rows vref_sigma, vref_low_margin, vref_high_margin; spread and trim benches
   * - R25
     - The binary ladder's sign-bit step carries 31 units' mismatch: the largest step exceeds
       4.0 mV in 45 to 70 % of samples and the span lies between 117 and 128 mV.
     - serious
     - Built at commit 4de9971: 31 equal units at the top of R_S always carry the summing
       current, and a tree of 62 hv NMOS switches in tagref_trim takes VREF off one of the 32
       taps. It was taken out again because slow sample 28 of the trim bench stopped its
       temperature sweep's operating point in CI (design notes, section Tapped ladder). Open in
       signoff/pending, with the 300-sample record.
     - tagref_trim_tapped_ladder and trim_record_300 (pending)
   * - R30
     - A tapped ladder at the low end of R_S puts the taps on the multiplier, at 0.21 to 0.33 V,
       so VREF misses the function window at every code.
     - serious
     - In the tapped ladder of commit 4de9971 (taken out again, R25) the units sat between the
       summing cascode's drain (tap 31) and the fixed part of R_S (tap 0), and the switches were
       hv NMOS gated to VDD. Without mismatch, on the extracted
       core, VREF from a ramp is 0.558 to 0.644 V at tt, slow and fast, the largest step
       3.985 mV (fast) and the smallest span 120.85 mV (slow).
     - rows function_typical, function_corners, trim_step, trim_span
   * - R33
     - σ of 3.3 mV is out of reach through the pair alone, and the summing copy's error reaches
       VREF as 0.38 V·ε whatever K is.
     - moderate
     - Measured: the PMOS copies give 6.07 mV and 76 % of the variance, the pair 3.32 mV and
       23 %, every other group under 0.7 mV. Four times the copies' area and twice the pair's gave
       4.30 mV at tt with the settling at slow at 125.2 µs, and some samples stopped their
       operating point, so it is not built yet. K was not changed.
     - design notes, section Mismatch budget; row vref_sigma (pending)
   * - R34
     - At slow the nominal trimmed low sits 9.9 mV below the 27 C point and rounding takes up to
       2 mV, which leaves almost nothing for mismatch inside ±2.5 % less 2 mV.
     - moderate
     - Not built yet. A scratch run that shortened R_S's rhigh part strip from 7.78 to 2.0 µm
       raised the trimmed low at slow by 0.5 mV against its 27 C point and moved fast by under
       0.1 mV (trim bench without mismatch, binary ladder). On the tapped ladder and the
       extracted core, the same change with R_S's rppd lengthened to hold the centre gave 0.2 mV
       at slow and 0.06 mV at fast. About 1.5 mV needs roughly 100 kΩ of R_S moved from rhigh to
       rppd, a change of the rhigh array. vref_low_margin stays pending.
     - row vref_low_margin (pending)
   * - R26
     - A kick into a stopped core with the rail up lifts VREF to 1.22 V at fast (1.3 to 1.7 V in
       other runs). The stress bench had no kick, and a stress run with a kick stopped with
       'timestep too small' at tt.
     - serious
     - The stress bench now holds both gate lines at their off rails for 20 µs with the rail up,
       and the overshoot rows judge every start-up and restart case. The start-up now injects a
       limited current into NG, and a smaller one into VCN, released by level; it never pulls PG.
       A kick no longer lifts VREF, but the core stays off after it at every corner, because no
       leak-free idle current fits the 5 nA start-up limit (design notes, section The kick case).
       A kick detector that compares PG with the lagging cascode line VCP restarted the kicked
       core in 69.9, 103.0 and 53.8 µs at tt, slow and fast, but made the trim bench's fallback
       transient stop in CI, so it was taken out, and stress and restart_kick stand in
       signoff/pending.
     - rows stress, restart_kick (pending), overshoot_startup
   * - R27
     - Below the supply range VREF rises: 0.75 V near 1.36 V at slow, a step of 117 mV with 20 to
       30 mV of hysteresis.
     - moderate
     - The sweep bench takes the rail from the corner's supply to 0 V and back in 1 ms each way.
       With the old start-up VREF peaked 101.6, 130.9 and 64.2 mV above its settled value near
       1.32 V on the way back up. A behavioural start-up that only injects into NG and VCN gave 1.0,
       0.8 and 1.1 mV in the same deck, so the rise came from the old start-up's injection and stall
       push, not from a core branch. The new start-up gives 1.0, 0.8 and 1.1 mV.
     - row overshoot_sweep
   * - R28
     - The start-up's node X stops ngspice's transient with the configuration's options in
       brown-outs and ramps, and the restart and stress decks passed only with abstol and chgtol
       tightened in the deck.
     - serious
     - Every deck now runs with the options of signoff/tagref.toml alone. The new start-up has
       no node of femtofarads driven by picoamps: its stacks sit in n-wells of their own and every
       internal node carries a wire load. The restart, overshoot, sweep and start-up benches ran
       without a stop at tt, slow and fast (design notes, section Start-up without overshoot).
     - restart, stress and brown-out benches; rows restart_zero, restart_dip, restart_brownout
   * - R29
     - A DC solve can land off the running state (IBIAS 246 nA at tt, 1.6 V and 0 C; VREF 1.04 V
       at codes +1 and +9 at fast), and a DC bench that lands there prints a false figure.
     - moderate
     - The bias, line, psrr, spread, core, loop and trim benches print the core current beside
       each figure and print no figure when it leaves 60 to 160 nA at any point. The trim bench
       solves a refused point again from a power-up transient and uses it only if it has settled
       inside the window. With the old start-up no point was refused at tt, slow or fast. With
       the level-sensed start-up the CI run of e288024 refused points at slow in 27 of 30 bias
       samples, in the loop bench and in the core bench at 0 to 10 C (core 0.018 nA). Those
       points came from ngspice's 10 us fallback transient, which ended before the start-up had
       brought the core up. Every DC and AC deck now sets optran for a 1 ms fallback transient, as
       the trim bench did, and the bias, loop and core benches met their rows at slow.
     - bias, line, psrr, spread, loop and trim benches; core bench of the drawn core
   * - R31
     - A bound of VREF ≤ 0.66 V fails at slow with no overshoot at all, because the centre code
       settles at 0.644 V nominally and up to 0.6635 V with mismatch.
     - serious
     - The bound is on the overshoot: at most 10 mV above the value that VREF settles to in each
       case, with no clamp. overshoot_startup and overshoot_sweep are met at every corner;
       overshoot_restart misses on the kick (no figure) and on the dip at fast (36.9 mV, from the
       core and the ladder switches, not the start-up).
     - rows overshoot_startup, overshoot_sweep, overshoot_restart (pending)
   * - R32
     - An injection limited by charge neither bounds VREF nor acts in DC. Charge pulled from PG
       returns 1:1 into C_F, and the stall push (570 nA at fast) lifts VREF the same way.
     - serious
     - Built: 10 to 57 nA into NG and half that into VCN from rail-limited stacks, switched by a
       detector that compares a mirror copy under a VCP cascode with an M1 copy, so it releases
       once the core's own current passes a fifteenth of the injection. Settling after a 10 µs
       ramp is 89, 149 and 65 µs at tt, slow and fast, the start-up draws 1.8, 1.1 and 3.0 nA once
       settled, and VREF overshoots the ramps by at most 1.1 mV (design notes, section Start-up
       without overshoot). It does not re-arm after the kick (R26).
     - rows startup_10us, startup_1ms, restart_*, overshoot rows
   * - R36
     - ngspice does not find the operating point by itself. In the op bench (no optran, nodeset or
       initial condition) every slow sample with mismatch needed the transient fallback at 2 to 10
       of 32 points, and five of seven crossings did at 1 to 6 points without mismatch; each such
       point landed at the zero-current state. The fold lies in the start-up's switched detector
       and its series stacks, not in the core (design notes, section Operating point without a
       hint).
     - serious
     - Open after three recorded attempts. A current-steering law with a cut still needed the
       fallback in 1 to 3 of 12 slow samples and overshot the 1 ms ramp at slow by 23.5 to
       34.8 mV. A subtractive law with no switch solved all 8 slow samples, but its rail reference
       must stay under the 5 nA start-up limit at fast, which leaves under 1 nA at slow and needs
       millimetres of channel that take milliseconds to charge; it missed startup_10us at slow
       (225.9 µs), and with a capacitor that held its diode node it overshot the restarts by up to
       1195 mV (design notes, section Subtractive law with a rail reference). The sign-off decks
       keep their optran net.
     - row op_fallbacks (pending); op bench at the crossings
   * - R37
     - The kick leaves the core at zero current.
     - serious
     - Open. The kick detector that compares PG with the lagging VCP met restart_kick (84.2,
       91.7 and 51.9 µs at tt, slow and fast) and stress. With 5 fF on its node W it stopped the
       trim bench's fallback transient, which steps the supplies from 13.6 % to full; with 40 fF
       on W it stopped the supply-curve deck's operating point at fast and raised the op bench's
       fallbacks at the crossings, and with a cap on Q as well it stopped the psrr bench at
       fast_cold. It is not in the design (design notes, section Kick detector back, with its
       nodes held).
     - rows restart_kick, stress (pending)
   * - R38
     - The injection is 10 nA at 1.6 V, and a 10 µs ramp settles in 150 µs at slow.
     - moderate
     - Built: the NG stack is two 0.3/100 devices and the VCN stack five, which push 23.3 and
       10.7 nA at slow (132 and 61 nA at fast) with the core held off. A 10 µs ramp settles in
       72, 110, 53 and 52 µs at tt, slow, fast and fast_cold, and VREF overshoots the ramps and the
       sweep by at most 1.16 mV (design notes, section Injection at slow).
     - row startup_10us
   * - R39
     - Nothing tells the integrator how to simulate the macro.
     - moderate
     - Built: the datasheet section Simulating the macro gives the options, the op_fallbacks runs,
       the start-up time to allow, the undriven trim pins and the core-current check of a DC
       point, and tells the integrator to keep a 1 ms optran until op_fallbacks is met. Its claim
       that the nominal corners need no hint came from a run before the halved injection stacks,
       and was withdrawn, because slow without mismatch fell back at 4 of 32 points on commit
       2c6cb83.
     - datasheet
   * - R40
     - A release at a third of the final current overshoots at fast.
     - serious
     - Kept: the detector releases once the core's own current passes a fifteenth of the
       injection, about 1.6 nA at slow and 9 nA at fast, and overshoot_startup stays at most
       1.12 mV at every corner.
     - overshoot_startup
   * - R41
     - A window of 20 to 35 nA cannot be built in the zero-current state.
     - serious
     - Taken as a floor: the built start-up gives 23.3 nA at slow and 132 nA at fast, and the
       overshoot rows hold at fast.
     - startup_10us at slow; overshoot rows at fast
   * - R42
     - An injection into NG alone left the core off at slow.
     - serious
     - Kept: the VCN stack pushes about half the NG injection under the same switch and release.
     - startup_10us at slow; line_regulation
   * - R43
     - Removing optran from the sign-off benches makes the locked rows hang on cold operating
       points.
     - serious
     - Built: the sign-off benches keep their optran net, and the op bench proves the operating
       point in a deck of its own with row op_fallbacks (limit 0, 30 samples at tt, slow and fast).
     - row op_fallbacks
