// vildualref: behavioural model of the dual-range Banba reference with its buffer.
// Each core leg carries VBE1/R1 + eta VT ln(N)/R0, the OUT leg copies it into the
// string and RANGE picks R_tap, so VREF = R_tap (VBE1/R1 + eta VT ln(N)/R0), moved by
// the amplifier and buffer offsets, the OUT leg's conductance and the supply.
// Each temperature-dependent parameter X is the cubic X_0 + X_1 dT + X_2 dT^2 + X_3 dT^3
// in dT = T - tnom (K), fitted from the model bench's block runs at one corner.

`include "constants.vams"
`include "disciplines.vams"

module vildualref(AVDD, AVSS, EN, RANGE, VREF);
    inout AVDD, AVSS, VREF;
    input EN, RANGE;
    electrical AVDD, AVSS, EN, RANGE, VREF;

    parameter real tnom = 27.0;
    parameter real n = 8.0 from (1.0:inf);
    parameter real vsup = 3.0 from (0.0:inf);
    parameter real rout = 10.0 from (0.0:inf);
    parameter real roff = 1.0e3 from (0.0:inf);
    parameter real vlogic = 0.05 from (0.0:inf);

    // Q1 group at the PTAT current, the emission factor of its VBE difference, and
    // the start-up replica's base current as a share of the Q1 current
    parameter real vbe_0 = 0.62;
    parameter real vbe_1 = 0.0;
    parameter real vbe_2 = 0.0;
    parameter real vbe_3 = 0.0;
    parameter real eta_0 = 1.0;
    parameter real eta_1 = 0.0;
    parameter real eta_2 = 0.0;
    parameter real eta_3 = 0.0;
    parameter real replica_0 = 0.0;
    parameter real replica_1 = 0.0;
    parameter real replica_2 = 0.0;
    parameter real replica_3 = 0.0;

    // R_tap/R1 and R_tap/R0, lower tap (600 mV) and whole string (1000 mV)
    parameter real k1_600_0 = 0.578;
    parameter real k1_600_1 = 0.0;
    parameter real k1_600_2 = 0.0;
    parameter real k1_600_3 = 0.0;
    parameter real k0_600_0 = 4.48;
    parameter real k0_600_1 = 0.0;
    parameter real k0_600_2 = 0.0;
    parameter real k0_600_3 = 0.0;
    parameter real k1_1000_0 = 0.964;
    parameter real k1_1000_1 = 0.0;
    parameter real k1_1000_2 = 0.0;
    parameter real k1_1000_3 = 0.0;
    parameter real k0_1000_0 = 7.47;
    parameter real k0_1000_1 = 0.0;
    parameter real k0_1000_2 = 0.0;
    parameter real k0_1000_3 = 0.0;

    // error amplifier offset VA - VB, OUT leg conductance, and the OUT leg's
    // supply sensitivity, linear and quadratic about vsup
    parameter real offset_0 = 0.0;
    parameter real offset_1 = 0.0;
    parameter real offset_2 = 0.0;
    parameter real offset_3 = 0.0;
    parameter real lambda_0 = 0.0;
    parameter real lambda_1 = 0.0;
    parameter real lambda_2 = 0.0;
    parameter real lambda_3 = 0.0;
    parameter real ksup_0 = 0.0;
    parameter real ksup_1 = 0.0;
    parameter real ksup_2 = 0.0;
    parameter real ksup_3 = 0.0;
    parameter real ksup2_0 = 0.0;
    parameter real ksup2_1 = 0.0;
    parameter real ksup2_2 = 0.0;
    parameter real ksup2_3 = 0.0;

    // buffer offset VREF - SEL in each range
    parameter real buffer_600_0 = 0.0;
    parameter real buffer_600_1 = 0.0;
    parameter real buffer_600_2 = 0.0;
    parameter real buffer_600_3 = 0.0;
    parameter real buffer_1000_0 = 0.0;
    parameter real buffer_1000_1 = 0.0;
    parameter real buffer_1000_2 = 0.0;
    parameter real buffer_1000_3 = 0.0;

    real dt, upper, enabled, eta, offset, dvbe, density, ptat, vbe1;
    real k1, k0, k1_all, k0_all, top, supply, leg, tap, target;

    analog function real cubic;
        input c0, c1, c2, c3, x;
        real c0, c1, c2, c3, x;
        cubic = c0 + x * (c1 + x * (c2 + x * c3));
    endfunction

    analog begin
        dt = $temperature - `P_CELSIUS0 - tnom;

        // logic inputs, smooth so that the model stays continuous
        upper = 0.5 * (1.0 + tanh((V(RANGE, AVSS) - 0.5 * V(AVDD, AVSS)) / vlogic));
        enabled = 0.5 * (1.0 + tanh((V(EN, AVSS) - 0.5 * V(AVDD, AVSS)) / vlogic));

        // ratios of the selected tap and of the whole string
        k1_all = cubic(k1_1000_0, k1_1000_1, k1_1000_2, k1_1000_3, dt);
        k0_all = cubic(k0_1000_0, k0_1000_1, k0_1000_2, k0_1000_3, dt);
        k1 = (1.0 - upper) * cubic(k1_600_0, k1_600_1, k1_600_2, k1_600_3, dt) + upper * k1_all;
        k0 = (1.0 - upper) * cubic(k0_600_0, k0_600_1, k0_600_2, k0_600_3, dt) + upper * k0_all;

        // R0 times the Q2 current. The amplifier offset and the replica's base
        // current leave Q1 with less than the Q2 current, which shortens VBE1 - VBE2.
        eta = cubic(eta_0, eta_1, eta_2, eta_3, dt);
        offset = cubic(offset_0, offset_1, offset_2, offset_3, dt);
        dvbe = eta * $vt * ln(n);
        density = 1.0 - offset * (k1_all / k0_all) / (dvbe - offset)
            - cubic(replica_0, replica_1, replica_2, replica_3, dt);
        ptat = eta * $vt * ln(n * density) - offset;

        // VBE1 at the true Q1 current, where the block run had Q1 at dvbe/R0
        vbe1 = cubic(vbe_0, vbe_1, vbe_2, vbe_3, dt) + eta * $vt * ln(density * ptat / dvbe);

        // OUT leg at IOUT, the top of the string, against leg A at VA
        top = k1_all * (vbe1 - offset) + k0_all * ptat;
        supply = V(AVDD, AVSS) - vsup;
        leg = (1.0 - cubic(lambda_0, lambda_1, lambda_2, lambda_3, dt) * (top - vbe1))
            * (1.0 + supply * (cubic(ksup_0, ksup_1, ksup_2, ksup_3, dt)
                               + supply * cubic(ksup2_0, ksup2_1, ksup2_2, ksup2_3, dt)));
        tap = (k1 * (vbe1 - offset) + k0 * ptat) * leg;
        target = tap + (1.0 - upper) * cubic(buffer_600_0, buffer_600_1, buffer_600_2, buffer_600_3, dt)
            + upper * cubic(buffer_1000_0, buffer_1000_1, buffer_1000_2, buffer_1000_3, dt);

        // EN low pulls VREF to AVSS through roff
        I(VREF, AVSS) <+ enabled * (V(VREF, AVSS) - target) / rout + (1.0 - enabled) * V(VREF, AVSS) / roff;
    end
endmodule
