`include "constants.vams"
`include "disciplines.vams"

module rgc_tia(inp, inn, outp, outn, iref, vdd, vss);
    inout inp, inn, outp, outn, iref, vdd, vss;
    electrical inp, inn, outp, outn, iref, vdd, vss;

    // STATES
    electrical ibp, ibn;                          // booster branch currents times r_unit
    electrical c0, c1, c2;                        // core's w, t0 w' and t0^2 w''
    electrical l0, l1, l2;                        // lshift's w, t0 w' and t0^2 w''
    electrical b0, b1, b2;                        // cml_buf's w, t0 w' and t0^2 w''
    electrical oc;                                // offset loop's current times r_unit

    // INPUT
    // dhara/fit.py sets every parameter but t0 and r_unit at each corner.
    parameter real v_in0 = 0.34;                 // input DC level
    parameter real c_in = 0.3e-12 from [0:inf);   // gate capacitance at the input
    parameter real r_hf = 130 from (0:inf);       // 1/gm1, once the booster has no gain
    parameter real r_b = 110 from (0:inf);        // booster branch, r_hf || r_b at DC
    parameter real l_b = 60e-9 from [0:inf);      // rise of R_in as the booster's gain falls

    // TRANSFER
    // Each block is K (1 + b1 p + b2 p^2) / (1 + a1 p + a2 p^2 + a3 p^3) with p = s t0.
    parameter real t0 = 1.591549e-10 from (0:inf);
    parameter real r_unit = 1e3 from (0:inf);     // scales currents into state voltages
    parameter real core_k = -2190, core_b1 = 0, core_b2 = 0, core_a1 = 0, core_a2 = 0, core_a3 = 0;
    parameter real ls_k = -3.46, ls_b1 = 0, ls_b2 = 0, ls_a1 = 0, ls_a2 = 0, ls_a3 = 0;
    parameter real buf_k = 0.95, buf_b1 = 0, buf_b2 = 0, buf_a1 = 0, buf_a2 = 0, buf_a3 = 0;

    // OUTPUT
    parameter real v_lim = 0.23 from (0:inf);     // limiting of the differential output
    parameter real r_l = 80 from (0:inf);         // load per side to vdd
    parameter real i_t = 10e-3 from [0:inf);      // output tail, sets the common mode
    parameter real r_term = 100 from (0:inf);     // termination the output current is scaled for

    // OFFSET LOOP
    parameter real oc_g = 0 from [0:inf);         // DC gain, output volts to input amperes
    parameter real oc_tz = 1e-6 from (0:inf);     // time constant of the lossy integrator

    // NOISE AT INP
    parameter real s_white = 0 from [0:inf);      // white, A^2/Hz
    parameter real s_f2 = 0 from [0:inf);         // f^2 term, A^2/Hz^3

    real v_p, v_n, i_p, i_n, u, x2, lo, lin, v_o, i_o;

    analog begin
        // INPUT
        // Each input is c_in || r_hf || (r_b + s l_b).
        v_p = V(inp, vss) - v_in0;
        v_n = V(inn, vss) - v_in0;
        I(ibp) <+ (r_b * V(ibp) + l_b * ddt(V(ibp))) / r_unit - v_p;
        I(ibn) <+ (r_b * V(ibn) + l_b * ddt(V(ibn))) / r_unit - v_n;
        i_p = c_in * ddt(v_p) + v_p / r_hf + V(ibp) / r_unit;
        i_n = c_in * ddt(v_n) + v_n / r_hf + V(ibn) / r_unit;
        I(inp, vss) <+ i_p;
        I(inn, vss) <+ i_n;
        u = i_p - i_n - V(oc) / r_unit;

        // CORE
        I(c1) <+ V(c1) - t0 * ddt(V(c0));
        I(c2) <+ V(c2) - t0 * ddt(V(c1));
        I(c0) <+ core_a3 * t0 * ddt(V(c2)) + core_a2 * V(c2) + core_a1 * V(c1) + V(c0) - r_unit * u;
        x2 = core_k / r_unit * (V(c0) + core_b1 * V(c1) + core_b2 * V(c2));

        // LSHIFT
        I(l1) <+ V(l1) - t0 * ddt(V(l0));
        I(l2) <+ V(l2) - t0 * ddt(V(l1));
        I(l0) <+ ls_a3 * t0 * ddt(V(l2)) + ls_a2 * V(l2) + ls_a1 * V(l1) + V(l0) - x2;
        lo = ls_k * (V(l0) + ls_b1 * V(l1) + ls_b2 * V(l2));

        // CML_BUF WITH TANH LIMITING
        I(b1) <+ V(b1) - t0 * ddt(V(b0));
        I(b2) <+ V(b2) - t0 * ddt(V(b1));
        I(b0) <+ buf_a3 * t0 * ddt(V(b2)) + buf_a2 * V(b2) + buf_a1 * V(b1) + V(b0) - lo;
        lin = buf_k * (V(b0) + buf_b1 * V(b1) + buf_b2 * V(b2));
        v_o = v_lim * tanh(lin / v_lim);

        // OFFSET LOOP
        I(oc) <+ V(oc) + oc_tz * ddt(V(oc)) - oc_g * r_unit * v_o;

        // OUTPUT
        // The tail's split puts v_o across 2 r_l || r_term.
        i_o = v_o * (0.5 / r_l + 1 / r_term);
        I(vdd, outp) <+ V(vdd, outp) / r_l;
        I(vdd, outn) <+ V(vdd, outn) / r_l;
        I(outp, vss) <+ 0.5 * i_t - i_o;
        I(outn, vss) <+ 0.5 * i_t + i_o;

        // NOISE
        // The f^2 current of a noise voltage across the input's capacitance is written as a
        // flicker term of exponent -2. A noise source on an internal node, carried to inp through
        // ddt, came out wrong in ngspice's .noise.
        I(inp, vss) <+ white_noise(s_white, "white");
        I(inp, vss) <+ flicker_noise(s_f2, -2, "f2");
    end
endmodule
