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
     - startup benches, and the planted fault tests/faults/startup_sense_cut.patch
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
