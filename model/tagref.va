// tagref reference model

`include "constants.vams"
`include "disciplines.vams"

module tagref(VDD, VSS, VREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0);
    inout VDD, VSS, VREF;
    input TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
    electrical VDD, VSS, VREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;

    // Temperature of the parameters
    parameter real tref = 27.0;

    // Summing element, VGS of M_S times (1 + R_A/R_B)
    parameter real vgs0 = 0.128 from (0:inf);
    parameter real vgs_tc1 = -0.8e-3;
    parameter real vgs_tc2 = 0.0;
    parameter real slope = 1.36 from (0:inf);
    parameter real iref = 100e-9 from (0:inf);
    parameter real mult = 1.775 from [1:inf);
    parameter real rdiv = 15.6e6 from (0:inf);

    // Core, I·R_C in units of U_T·ln 8
    parameter real kcore = 1.214 from (0:inf);
    parameter real kcore_tc1 = 0.0;
    parameter real kcore_tc2 = 0.0;

    // Resistor mixes, by value at tref, and the drift of each kind
    parameter real rs = 3.27e6 from (0:inf);
    parameter real rs_rhigh = 0.277 from [0:1];
    parameter real rc = 667e3 from (0:inf);
    parameter real rc_rhigh = 0.053 from [0:1];
    parameter real rhigh_tc1 = -2.3e-3;
    parameter real rhigh_tc2 = 2.1e-6;
    parameter real rppd_tc1 = 0.17e-3;
    parameter real rppd_tc2 = 0.0;

    // Trim ladder in the core's mix, and its switches
    parameter real unit = 39.6e3 from (0:inf);
    parameter real n16 = 16.0 from [0:inf);
    parameter real n8 = 8.0 from [0:inf);
    parameter real n4 = 4.0 from [0:inf);
    parameter real n2 = 2.0 from [0:inf);
    parameter real n1 = 1.0 from [0:inf);
    parameter real rsw = 29.0 from [0:inf);

    // Supply, output and pins
    parameter real line = 0.3e-3;
    parameter real vdd_ref = 2.3;
    parameter real rout = 4.6e6 from (0:inf);
    parameter real vpin = 0.6 from (0:inf);
    parameter real pin_width = 0.02 from (0:inf);
    parameter real rpin = 1e9 from (0:inf);

    real dt, ut, high, low, core, ptat, current, ladder, switches, summing;
    real divider, element, vgs, device, inside16, inside8, inside4, inside2, inside1, vint;
    integer pass;

    analog begin
        dt = $temperature - `P_CELSIUS0 - tref;
        ut = `P_K * $temperature / `P_Q;

        // Drift of each resistor kind
        high = 1 + rhigh_tc1 * dt + rhigh_tc2 * dt * dt;
        low = 1 + rppd_tc1 * dt + rppd_tc2 * dt * dt;

        // Core current from the pair's ΔVGS across R_C
        core = rc * (rc_rhigh * high + (1 - rc_rhigh) * low);
        ptat = kcore * (1 + kcore_tc1 * dt + kcore_tc2 * dt * dt) * ut * ln(8.0);
        current = ptat / core;

        // Read the pins, TRIM4 as the sign bit
        inside16 = 0.5 * (1 - tanh((V(TRIM4, VSS) - vpin) / pin_width));
        inside8 = 0.5 * (1 + tanh((V(TRIM3, VSS) - vpin) / pin_width));
        inside4 = 0.5 * (1 + tanh((V(TRIM2, VSS) - vpin) / pin_width));
        inside2 = 0.5 * (1 + tanh((V(TRIM1, VSS) - vpin) / pin_width));
        inside1 = 0.5 * (1 + tanh((V(TRIM0, VSS) - vpin) / pin_width));

        // Ladder segments in circuit, and the switches across the others
        ladder = unit * (rc_rhigh * high + (1 - rc_rhigh) * low)
            * (n16 * inside16 + n8 * inside8 + n4 * inside4 + n2 * inside2 + n1 * inside1);
        switches = rsw * (n16 * (1 - inside16) + n8 * (1 - inside8) + n4 * (1 - inside4) + n2 * (1 - inside2) + n1 * (1 - inside1));
        summing = rs * (rs_rhigh * high + (1 - rs_rhigh) * low);

        // Solve the multiplier, whose divider takes its share of the current ahead of M_S
        divider = rdiv * high;
        element = mult * vgs0;
        for (pass = 0; pass < 6; pass = pass + 1) begin
            device = max(current - element / divider, 1e-3 * current);
            vgs = vgs0 + vgs_tc1 * dt + vgs_tc2 * dt * dt + slope * ut * ln(device / iref);
            element = mult * vgs;
        end

        // Add the PTAT part, (R_S/R_C)·U_T·ln 8 with the ladder in R_S, and drive VREF through rout
        vint = element + (summing + ladder + switches) / core * ptat + line * (V(VDD, VSS) - vdd_ref);
        I(VREF, VSS) <+ (V(VREF, VSS) - vint) / rout;

        // Pull each pin down weakly, so that an open pin reads low
        I(TRIM4, VSS) <+ V(TRIM4, VSS) / rpin;
        I(TRIM3, VSS) <+ V(TRIM3, VSS) / rpin;
        I(TRIM2, VSS) <+ V(TRIM2, VSS) / rpin;
        I(TRIM1, VSS) <+ V(TRIM1, VSS) / rpin;
        I(TRIM0, VSS) <+ V(TRIM0, VSS) / rpin;
    end
endmodule
