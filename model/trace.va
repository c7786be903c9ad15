`include "disciplines.vams"
`include "constants.vams"

// Half-order trace of the link: the shelf with its corners exchanged, then the package pole.

module vs_trace(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical lowpass, packaged;
    electrical n1, n2, n3, n4, n5, n6, n7, n8, n9;

    // PINS
    (* type="instance" *) parameter real r_term = 100 from (0:inf);        // ohm, differential input termination
    (* type="instance" *) parameter real r_out = 50 from (0:inf);          // ohm, output resistance per side

    // SHAPE
    (* type="instance" *) parameter real f_zero = 250e6 from (0:inf);      // Hz, half-order zero
    (* type="instance" *) parameter real f_pole = 2.5e6 from (0:inf);      // Hz, half-order pole
    (* type="instance" *) parameter real f_package = 1e9 from (0:inf);     // Hz, package pole

    // LADDER
    // 1/s^0.5 at 1 rad/s in Foster form I, from the 9th-order CFE (varislope.ladder.foster_form).
    // The 7th order misses the trace by 0.38 dB at the ends of 100 kHz to 5 GHz, the 9th by
    // 0.16 dB. f_centre moves the 1 rad/s point and is set for the least error over that band.
    (* type="instance" *) parameter real f_centre = 24e6 from (0:inf);     // Hz
    (* type="instance" *) parameter real ra = 0.05263157894736842 from (0:inf);  // ohm, normalized
    (* type="instance" *) parameter real r1 = 15.435955649273414 from (0:inf);   // ohm, normalized
    (* type="instance" *) parameter real r2 = 1.7467258617676995 from (0:inf);   // ohm, normalized
    (* type="instance" *) parameter real r3 = 0.6523529407664467 from (0:inf);   // ohm, normalized
    (* type="instance" *) parameter real r4 = 0.35187147894926996 from (0:inf);  // ohm, normalized
    (* type="instance" *) parameter real r5 = 0.22947632010515953 from (0:inf);  // ohm, normalized
    (* type="instance" *) parameter real r6 = 0.16903152863930168 from (0:inf);  // ohm, normalized
    (* type="instance" *) parameter real r7 = 0.1360913839834133 from (0:inf);   // ohm, normalized
    (* type="instance" *) parameter real r8 = 0.11766896712908247 from (0:inf);  // ohm, normalized
    (* type="instance" *) parameter real r9 = 0.10819429043884626 from (0:inf);  // ohm, normalized
    (* type="instance" *) parameter real c1 = 9.435216191162931 from (0:inf);    // F, normalized
    (* type="instance" *) parameter real c2 = 8.927500318230827 from (0:inf);    // F, normalized
    (* type="instance" *) parameter real c3 = 7.9670874652222645 from (0:inf);   // F, normalized
    (* type="instance" *) parameter real c4 = 6.658053267101568 from (0:inf);    // F, normalized
    (* type="instance" *) parameter real c5 = 5.142251890993525 from (0:inf);    // F, normalized
    (* type="instance" *) parameter real c6 = 3.583943936081191 from (0:inf);    // F, normalized
    (* type="instance" *) parameter real c7 = 2.151996248918478 from (0:inf);    // F, normalized
    (* type="instance" *) parameter real c8 = 1.0015825803671288 from (0:inf);   // F, normalized
    (* type="instance" *) parameter real c9 = 0.25736810192198584 from (0:inf);  // F, normalized

    real v_in, v_cm, ratio, k, t0, tau_package, v_shelf;

    analog begin
        v_in = V(inp, inn);
        v_cm = (V(inp) + V(inn)) / 2;
        ratio = sqrt(f_pole / f_zero);
        tau_package = 1 / (2 * `M_PI * f_package);

        // The ladder to ground from a 1 S source makes V(lowpass) = v_in / (1 + (s/wp)^0.5),
        // so k scales it to 1/(wp^-0.5 s^0.5) ohm about f_centre and t0 turns normalized
        // capacitance into farads.
        k = sqrt(f_pole / f_centre);
        t0 = 1 / (2 * `M_PI * f_centre * k);

        // TERMINATION
        I(inp, inn) <+ v_in / r_term;

        // HALF-ORDER LOW-PASS
        I(lowpass) <+ V(lowpass) - v_in;
        I(lowpass, n1) <+ V(lowpass, n1) / (k * ra);
        I(n1, n2) <+ V(n1, n2) / (k * r1) + c1 * t0 * ddt(V(n1, n2));
        I(n2, n3) <+ V(n2, n3) / (k * r2) + c2 * t0 * ddt(V(n2, n3));
        I(n3, n4) <+ V(n3, n4) / (k * r3) + c3 * t0 * ddt(V(n3, n4));
        I(n4, n5) <+ V(n4, n5) / (k * r4) + c4 * t0 * ddt(V(n4, n5));
        I(n5, n6) <+ V(n5, n6) / (k * r5) + c5 * t0 * ddt(V(n5, n6));
        I(n6, n7) <+ V(n6, n7) / (k * r6) + c6 * t0 * ddt(V(n6, n7));
        I(n7, n8) <+ V(n7, n8) / (k * r7) + c7 * t0 * ddt(V(n7, n8));
        I(n8, n9) <+ V(n8, n9) / (k * r8) + c8 * t0 * ddt(V(n8, n9));
        I(n9) <+ V(n9) / (k * r9) + c9 * t0 * ddt(V(n9));

        // SHELF AND PACKAGE POLE
        // (1 + (s/wz)^0.5) / (1 + (s/wp)^0.5) = ratio + (1 - ratio) / (1 + (s/wp)^0.5)
        v_shelf = ratio * v_in + (1 - ratio) * V(lowpass);
        I(packaged) <+ V(packaged) + tau_package * ddt(V(packaged)) - v_shelf;

        // OUTPUTS
        // Twice the trace open-circuit, so a 100 ohm load sees it once. The input common mode
        // passes through.
        I(outp) <+ (V(outp) - v_cm - V(packaged)) / r_out;
        I(outn) <+ (V(outn) - v_cm + V(packaged)) / r_out;
    end
endmodule
