`include "disciplines.vams"
`include "constants.vams"

// Small-signal differential model of vari_slope. Every node below is one side of the
// differential half circuit, so V(outp, outn) / V(inp, inn) equals V(follower) / V(half_in).

module vari_slope_model(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical coupled, degenerated, out, z, follower;
    electrical out_lossy;
    electrical n1, n2, n3, n4, n5, n6, n7;

    // PINS
    (* type="instance" *) parameter real r_term = 100 from (0:inf);        // ohm, differential termination
    (* type="instance" *) parameter real c_in = 0.2e-12 from [0:inf);      // F, differential input capacitance
    (* type="instance" *) parameter real v_cm = 0.35 from [0:inf);         // V, output common mode

    // INPUT STAGE
    (* type="instance" *) parameter real f_hp = 60e3 from (0:inf);         // Hz, coupling capacitor and gate bias
    (* type="instance" *) parameter real gm1 = 6.4e-3 from (0:inf);        // S, input pair per side, in band
    (* type="instance" *) parameter real f_zi = 170e6 from (0:inf);        // Hz, degeneration capacitor zero
    (* type="instance" *) parameter real f_pi = 340e6 from (0:inf);        // Hz, degeneration pole

    // TRIM
    // The VDTA current is I_nom (0.5 + code/16). The output node, the Z node and both
    // transconductors move with it, so each of their parameters is given at codes 0, 8 and 15
    // and taken between them on the parabola in sqrt(I / I_nom) through those three values,
    // which a transconductance follows closely.
    (* type="instance" *) parameter integer code = 8 from [0:15];

    // OUTPUT NODE
    (* type="instance" *) parameter real r_l_0 = 731 from (0:inf);         // ohm, R_L per side
    (* type="instance" *) parameter real r_l_8 = 678 from (0:inf);
    (* type="instance" *) parameter real r_l_15 = 638 from (0:inf);
    (* type="instance" *) parameter real c_out_0 = 0.493e-12 from [0:inf);  // F, C_out per side
    (* type="instance" *) parameter real c_out_8 = 0.501e-12 from [0:inf);
    (* type="instance" *) parameter real c_out_15 = 0.504e-12 from [0:inf);
    (* type="instance" *) parameter real r_x_0 = 2.24e3 from (0:inf);      // ohm, in series with c_x
    (* type="instance" *) parameter real r_x_8 = 2.25e3 from (0:inf);
    (* type="instance" *) parameter real r_x_15 = 2.26e3 from (0:inf);
    (* type="instance" *) parameter real c_x_0 = 0.196e-12 from [0:inf);   // F, share of C_out behind r_x
    (* type="instance" *) parameter real c_x_8 = 0.196e-12 from [0:inf);
    (* type="instance" *) parameter real c_x_15 = 0.196e-12 from [0:inf);

    // VDTA
    (* type="instance" *) parameter real gmf_0 = 0.997e-3 from (0:inf);    // S, gmF per side
    (* type="instance" *) parameter real gmf_8 = 1.32e-3 from (0:inf);
    (* type="instance" *) parameter real gmf_15 = 1.5e-3 from (0:inf);
    (* type="instance" *) parameter real gms_0 = 1.58e-3 from (0:inf);     // S, gmS per side
    (* type="instance" *) parameter real gms_8 = 1.84e-3 from (0:inf);
    (* type="instance" *) parameter real gms_15 = 1.98e-3 from (0:inf);
    (* type="instance" *) parameter real g_z_0 = 0.284e-3 from (0:inf);    // S, G_z per side
    (* type="instance" *) parameter real g_z_8 = 0.31e-3 from (0:inf);
    (* type="instance" *) parameter real g_z_15 = 0.327e-3 from (0:inf);
    (* type="instance" *) parameter real c_z_0 = 0.488e-12 from [0:inf);   // F, C_z per side
    (* type="instance" *) parameter real c_z_8 = 0.482e-12 from [0:inf);
    (* type="instance" *) parameter real c_z_15 = 0.478e-12 from [0:inf);

    // REACH
    // Each reach pin switches an rppd segment beside R_z. The segment is passive and the trim
    // current does not move it, so its conductance, fitted at code 8, is added to G_z at every
    // code rather than scaling the trimmed G_z, whose gds part does move with the current.
    (* type="instance" *) parameter integer reach = 0 from [0:3];          // reach0 + 2 reach1
    (* type="instance" *) parameter real g_reach_1 = 0.15e-3 from [0:inf);  // S per side, added at reach 1
    (* type="instance" *) parameter real g_reach_2 = 0.39e-3 from [0:inf);  // S per side, added at reach 2
    (* type="instance" *) parameter real g_reach_3 = 0.54e-3 from [0:inf);  // S per side, added at reach 3

    // LADDER
    // The floating ladder between zp and zn as the generator sizes it. Each side sees half of
    // every resistance and twice every capacitance. k_y scales its admittance and k_t its time
    // constants, so C_F moves with k_y * sqrt(k_t). Both absorb the Z node's own devices, which
    // move with the trim.
    (* type="instance" *) parameter real k_y_0 = 1.12 from (0:inf);
    (* type="instance" *) parameter real k_y_8 = 1.13 from (0:inf);
    (* type="instance" *) parameter real k_y_15 = 1.13 from (0:inf);
    (* type="instance" *) parameter real k_t_0 = 0.849 from (0:inf);
    (* type="instance" *) parameter real k_t_8 = 0.838 from (0:inf);
    (* type="instance" *) parameter real k_t_15 = 0.833 from (0:inf);
    (* type="instance" *) parameter real ra = 205.4 from (0:inf);          // ohm
    (* type="instance" *) parameter real r1 = 36.68e3 from (0:inf);        // ohm
    (* type="instance" *) parameter real r2 = 4413 from (0:inf);           // ohm
    (* type="instance" *) parameter real r3 = 1645 from (0:inf);           // ohm
    (* type="instance" *) parameter real r4 = 957.6 from (0:inf);          // ohm
    (* type="instance" *) parameter real r5 = 703.3 from (0:inf);          // ohm
    (* type="instance" *) parameter real r6 = 462.1 from (0:inf);          // ohm
    (* type="instance" *) parameter real r7 = 420.7 from (0:inf);          // ohm
    (* type="instance" *) parameter real c1 = 41.41e-12 from (0:inf);      // F
    (* type="instance" *) parameter real c2 = 36.00e-12 from (0:inf);      // F
    (* type="instance" *) parameter real c3 = 30.60e-12 from (0:inf);      // F
    (* type="instance" *) parameter real c4 = 21.60e-12 from (0:inf);      // F
    (* type="instance" *) parameter real c5 = 12.60e-12 from (0:inf);      // F
    (* type="instance" *) parameter real c6 = 7.201e-12 from (0:inf);      // F
    (* type="instance" *) parameter real c7 = 1.800e-12 from (0:inf);      // F

    // FOLLOWERS
    (* type="instance" *) parameter real a_f = 0.7 from (0:inf);           // V/V
    (* type="instance" *) parameter real f_f = 12e9 from (0:inf);          // Hz

    real half_in, tau_hp, tau_zi, tau_pi, tau_f;
    real sqrt_i, sqrt_i_0, sqrt_i_8, sqrt_i_15, w_0, w_8, w_15;
    real r_l, c_out, r_x, c_x, gmf, gms, g_z, c_z, k_y, k_t;

    analog begin
        half_in = V(inp, inn) / 2;
        tau_hp = 1 / (2 * `M_PI * f_hp);
        tau_zi = 1 / (2 * `M_PI * f_zi);
        tau_pi = 1 / (2 * `M_PI * f_pi);
        tau_f = 1 / (2 * `M_PI * f_f);

        // TRIM LAW
        sqrt_i = sqrt(0.5 + code / 16.0);
        sqrt_i_0 = sqrt(0.5);
        sqrt_i_8 = 1;
        sqrt_i_15 = sqrt(0.5 + 15 / 16.0);
        w_0 = (sqrt_i - sqrt_i_8) * (sqrt_i - sqrt_i_15) / ((sqrt_i_0 - sqrt_i_8) * (sqrt_i_0 - sqrt_i_15));
        w_8 = (sqrt_i - sqrt_i_0) * (sqrt_i - sqrt_i_15) / ((sqrt_i_8 - sqrt_i_0) * (sqrt_i_8 - sqrt_i_15));
        w_15 = (sqrt_i - sqrt_i_0) * (sqrt_i - sqrt_i_8) / ((sqrt_i_15 - sqrt_i_0) * (sqrt_i_15 - sqrt_i_8));

        r_l = w_0 * r_l_0 + w_8 * r_l_8 + w_15 * r_l_15;
        c_out = w_0 * c_out_0 + w_8 * c_out_8 + w_15 * c_out_15;
        r_x = w_0 * r_x_0 + w_8 * r_x_8 + w_15 * r_x_15;
        c_x = w_0 * c_x_0 + w_8 * c_x_8 + w_15 * c_x_15;
        gmf = w_0 * gmf_0 + w_8 * gmf_8 + w_15 * gmf_15;
        gms = w_0 * gms_0 + w_8 * gms_8 + w_15 * gms_15;
        g_z = w_0 * g_z_0 + w_8 * g_z_8 + w_15 * g_z_15;
        c_z = w_0 * c_z_0 + w_8 * c_z_8 + w_15 * c_z_15;
        k_y = w_0 * k_y_0 + w_8 * k_y_8 + w_15 * k_y_15;
        k_t = w_0 * k_t_0 + w_8 * k_t_8 + w_15 * k_t_15;

        // REACH LAW
        if (reach == 1)
            g_z = g_z + g_reach_1;
        else if (reach == 2)
            g_z = g_z + g_reach_2;
        else if (reach == 3)
            g_z = g_z + g_reach_3;

        // TERMINATION
        I(inp, inn) <+ V(inp, inn) / r_term + c_in * ddt(V(inp, inn));

        // INPUT HIGH-PASS
        I(coupled) <+ V(coupled) + tau_hp * ddt(V(coupled) - half_in);

        // DEGENERATION ZERO AND POLE
        I(degenerated) <+ V(degenerated) + tau_pi * ddt(V(degenerated))
                          - V(coupled) - tau_zi * ddt(V(coupled));

        // OUTPUT NODE
        // gm1 drives the node and gmS returns the gyrator current against it. Part of the
        // node's capacitance acts through a series resistance, r_x and c_x.
        I(out) <+ -gm1 * V(degenerated) + V(out) / r_l + c_out * ddt(V(out)) + gms * V(z);
        I(out, out_lossy) <+ V(out, out_lossy) / r_x;
        I(out_lossy) <+ c_x * ddt(V(out_lossy));

        // Z NODE
        I(z) <+ -gmf * V(out) + g_z * V(z) + c_z * ddt(V(z));

        // CFE LADDER
        I(z, n1) <+ V(z, n1) * 2 * k_y / ra;
        I(n1, n2) <+ V(n1, n2) * 2 * k_y / r1 + 2 * k_y * k_t * c1 * ddt(V(n1, n2));
        I(n2, n3) <+ V(n2, n3) * 2 * k_y / r2 + 2 * k_y * k_t * c2 * ddt(V(n2, n3));
        I(n3, n4) <+ V(n3, n4) * 2 * k_y / r3 + 2 * k_y * k_t * c3 * ddt(V(n3, n4));
        I(n4, n5) <+ V(n4, n5) * 2 * k_y / r4 + 2 * k_y * k_t * c4 * ddt(V(n4, n5));
        I(n5, n6) <+ V(n5, n6) * 2 * k_y / r5 + 2 * k_y * k_t * c5 * ddt(V(n5, n6));
        I(n6, n7) <+ V(n6, n7) * 2 * k_y / r6 + 2 * k_y * k_t * c6 * ddt(V(n6, n7));
        I(n7) <+ V(n7) * 2 * k_y / r7 + 2 * k_y * k_t * c7 * ddt(V(n7));

        // FOLLOWERS
        I(follower) <+ V(follower) + tau_f * ddt(V(follower)) - a_f * V(out);
        V(outp) <+ v_cm + V(follower);
        V(outn) <+ v_cm - V(follower);
    end
endmodule
