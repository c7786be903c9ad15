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

    // OUTPUT NODE
    (* type="instance" *) parameter real r_l = 690 from (0:inf);           // ohm, R_L per side
    (* type="instance" *) parameter real c_out = 0.49e-12 from [0:inf);    // F, C_out per side
    (* type="instance" *) parameter real r_x = 2.4e3 from (0:inf);         // ohm, in series with c_x
    (* type="instance" *) parameter real c_x = 0.19e-12 from [0:inf);      // F, share of C_out behind r_x

    // VDTA
    (* type="instance" *) parameter real gmf = 1.25e-3 from (0:inf);       // S, gmF per side
    (* type="instance" *) parameter real gms = 1.8e-3 from (0:inf);        // S, gmS per side
    (* type="instance" *) parameter real g_z = 0.31e-3 from (0:inf);       // S, G_z per side
    (* type="instance" *) parameter real c_z = 0.36e-12 from [0:inf);      // F, C_z per side

    // LADDER
    // The floating ladder between zp and zn as the generator sizes it. Each side sees half of
    // every resistance and twice every capacitance. k_y scales its admittance and k_t its time
    // constants, so C_F moves with k_y * sqrt(k_t).
    (* type="instance" *) parameter real k_y = 1 from (0:inf);
    (* type="instance" *) parameter real k_t = 1 from (0:inf);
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

    analog begin
        half_in = V(inp, inn) / 2;
        tau_hp = 1 / (2 * `M_PI * f_hp);
        tau_zi = 1 / (2 * `M_PI * f_zi);
        tau_pi = 1 / (2 * `M_PI * f_pi);
        tau_f = 1 / (2 * `M_PI * f_f);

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
