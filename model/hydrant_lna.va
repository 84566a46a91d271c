// hydrant-lna behavioural model

`include "constants.vams"
`include "disciplines.vams"

module hydrant_lna(rfin, outp, outn, code4, code3, code2, code1, code0,
                   os5, os4, os3, os2, os1, os0, clamp, detp, detn, cmp, vss);
    inout rfin, outp, outn, detp, detn, cmp;
    input code4, code3, code2, code1, code0, os5, os4, os3, os2, os1, os0, clamp;
    inout vss;
    electrical rfin, outp, outn, code4, code3, code2, code1, code0;
    electrical os5, os4, os3, os2, os1, os0, clamp, detp, detn, cmp, vss;
    electrical yp, yn, ep, en;

    // supply and output level
    parameter real vdd = 1.8 from (0:inf);
    parameter real vcm = 0.9;

    // input: the CG device's current, g1 v + g3 v^3, beside the pad and gate capacitance
    parameter real g1 = 0.02 from (0:inf);
    parameter real g3 = 0.0;
    parameter real cin = 0.5e-12 from [0:inf);

    // CG path: transresistance of the CG current to outp, residual cubic, pole
    parameter real rcg = 250.0 from (0:inf);
    parameter real b3cg = 0.0;
    parameter real fcg = 3e9 from (0:inf);

    // CS path: gain at the reference code, its gm law over the DAC current, cubic, pole
    parameter real acs = 5.0 from (0:inf);
    parameter real code_ref = 16.0;
    parameter real dac_fixed = 44.0 from (0:inf);
    parameter real gm_law = 0.5;
    parameter real a3cs = 0.0;
    parameter real fcs = 3e9 from (0:inf);

    // white output noise of each path, V/sqrt(Hz)
    parameter real ncg = 0.0 from [0:inf);
    parameter real ncs = 0.0 from [0:inf);

    // calibration view: path imbalance, detector offset and trim, detector and comparator
    parameter real imbalance_db = 0.0;
    parameter real det_offset = 0.0;
    parameter real os_lsb = 0.45e-3 from (0:inf);
    parameter real os_release = 0.5 from [0:1];
    parameter real det_gain = 0.5 from (0:inf);
    parameter real det_tau = 10e-9 from (0:inf);
    parameter real det_floor = 1e-3 from (0:inf);
    parameter real cmp_vs = 0.2e-3 from (0:inf);

    real v, code, os, ratio, gcs, icg, up, un, wp, wn, diff;

    analog begin
        v = V(rfin, vss);

        // read the codes as levels
        code = 16*V(code4, vss)/vdd + 8*V(code3, vss)/vdd + 4*V(code2, vss)/vdd
             + 2*V(code1, vss)/vdd + V(code0, vss)/vdd;
        os = 32*V(os5, vss)/vdd + 16*V(os4, vss)/vdd + 8*V(os3, vss)/vdd
           + 4*V(os2, vss)/vdd + 2*V(os1, vss)/vdd + V(os0, vss)/vdd;

        // CS gain follows its bias current, set by the DAC, and any imbalance
        ratio = (dac_fixed + code)/(dac_fixed + code_ref);
        gcs = acs*pow(ratio, gm_law)*pow(10, imbalance_db/20);

        // input
        icg = g1*v + g3*v*v*v;
        I(rfin, vss) <+ icg + cin*ddt(v);

        // path outputs before their poles
        up = rcg*icg + b3cg*v*v*v;
        un = gcs*v + a3cs*(gcs/acs)*v*v*v;

        // one pole a path
        I(yp, vss) <+ V(yp, vss) - up + ddt(V(yp, vss))/(2*`M_PI*fcg);
        I(yn, vss) <+ V(yn, vss) - un + ddt(V(yn, vss))/(2*`M_PI*fcs);

        // outputs with their white noise
        V(outp, vss) <+ vcm + V(yp, vss) + white_noise(ncg*ncg, "cg");
        V(outn, vss) <+ vcm - V(yn, vss) + white_noise(ncs*ncs, "cs");

        // detected amplitude: a smooth full-wave envelope
        wp = det_gain*V(yp, vss)*tanh(V(yp, vss)/det_floor);
        wn = det_gain*V(yn, vss)*tanh(V(yn, vss)/det_floor);
        I(ep, vss) <+ V(ep, vss) - wp + det_tau*ddt(V(ep, vss));
        I(en, vss) <+ V(en, vss) - wn + det_tau*ddt(V(en, vss));

        // clamp zeroes the detector inputs, leaving the offset
        V(detp, vss) <+ (1 - V(clamp, vss)/vdd)*V(ep, vss);
        V(detn, vss) <+ (1 - V(clamp, vss)/vdd)*V(en, vss);

        // comparator decision, smooth
        // Zeroing keeps the largest os code that the comparator accepts, so it leaves the outp
        // side up to one step high. os_release steps on that side while the gates are released
        // (the outp detector's half unit) centre the residue for the trim search.
        diff = V(detp, vss) - V(detn, vss) + det_offset
             - os_lsb*(os - 32 + os_release*(1 - V(clamp, vss)/vdd));
        V(cmp, vss) <+ 0.5*vdd*(1 + tanh(diff/cmp_vs));
    end
endmodule
