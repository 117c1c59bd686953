`include "constants.vams"
`include "disciplines.vams"

module rinola_va(vdd, vss, vref, vip, vout, unity, trim5, trim4, trim3, trim2, trim1, trim0, pd);
    inout vdd, vss, vref, vip, vout, unity, trim5, trim4, trim3, trim2, trim1, trim0, pd;
    electrical vdd, vss, vref, vip, vout, unity, trim5, trim4, trim3, trim2, trim1, trim0, pd;
    electrical x, zc, y, fb, inn;

    // first stage
    parameter real gm1 = 1.2e-3 from (0:inf);
    parameter real vcm0 = 1.5;
    parameter real gm1_a1 = 0;
    parameter real gm1_a2 = 0;
    parameter real imax = 80e-6 from (0:inf);
    parameter real fp1 = 1e9 from (0:inf);
    parameter real r1 = 50e6 from (0:inf);
    parameter real r1_a1 = 0;
    parameter real r1_a2 = 0;
    parameter real vx0 = 2.0;
    parameter real c1 = 1.0e-12 from [0:inf);

    // compensation
    parameter real rz = 320 from [0:inf);
    parameter real cc = 12.3e-12 from [0:inf);

    // output stage
    parameter real vg0 = 2.0;
    parameter real p0 = 150e-6;
    parameter real p1 = -6e-3;
    parameter real p2 = 0;
    parameter real p3 = 0;
    parameter real uspan = 0.04 from (0:inf);
    parameter real go = 20e-6 from [0:inf);
    parameter real go2 = 0;
    parameter real go3 = 0;
    parameter real gou = 0;
    parameter real vo0 = 1.5;
    parameter real wspan = 1.1 from (0:inf);
    parameter real co = 0.1e-12 from [0:inf);

    // feedback divider
    parameter real rdiv = 40e3 from (0:inf);
    parameter real k1 = 0.25;
    parameter real k2 = 0;
    parameter real k3 = 0;
    parameter real rtap = 7.5e3 from (0:inf);
    parameter real cf = 0 from [0:inf);
    parameter real vt0 = 1.5;
    parameter real tspan = 0.275 from (0:inf);
    parameter real ctap = 0 from [0:inf);
    parameter real ctap_a1 = 0;
    parameter real ctap_a2 = 0;
    parameter real ctap_a3 = 0;
    parameter real ctap_a4 = 0;
    parameter real ctap_a5 = 0;
    parameter real ctap_a6 = 0;
    parameter real ctap_a7 = 0;

    // sense switch
    parameter real ron_tap = 250 from (0:inf);
    parameter real ron_tap_a1 = 0;
    parameter real ron_tap_a2 = 0;
    parameter real ron_tap_a3 = 0;
    parameter real ron_out = 250 from (0:inf);
    parameter real ron_out_a1 = 0;
    parameter real ron_out_a2 = 0;
    parameter real ron_out_a3 = 0;
    parameter real vlogic = 0.05 from (0:inf);

    // inputs
    parameter real cin = 3e-12 from [0:inf);
    parameter real cin_inn = 3e-12 from [0:inf);

    // offset and trim
    parameter real vos0 = 0;
    parameter real vos_tc = 0;
    parameter real lsb = 0.38e-3;
    parameter real lsb_tc = 0;
    parameter real code0 = 31.5;
    parameter real tnom = 27;

    // supply and power-down
    parameter real iq = 0.7e-3;
    parameter real gpull = 1e-4 from (0:inf);

    (* desc = "trim code", units = "" *) real code;
    (* desc = "input-referred offset", units = "V" *) real vos;

    real threshold, delta, s, on, w, fb_div, d, gm, ve, u, ul, wo, wol, ux, uxl, ir;

    // a logic level as a smooth 0 to 1, because a hard threshold stalls newton at the edge
    analog function real level;
        input v, middle, width;
        real v, middle, width;
        level = 0.5 * (1 + tanh((v - middle) / width));
    endfunction

    // charge of a capacitance polynomial in v within span, on the edge's capacitance beyond
    analog function real charge;
        input v, span, c0, a1, a2, a3, a4, a5, a6, a7;
        real v, span, c0, a1, a2, a3, a4, a5, a6, a7, vl, inside, outside;
        begin
            vl = min(max(v, -span), span);
            inside = vl * (1 + vl * (a1 / 2 + vl * (a2 / 3 + vl * (a3 / 4 + vl * (a4 / 5
                     + vl * (a5 / 6 + vl * (a6 / 7 + vl * a7 / 8)))))));
            outside = 1 + vl * (a1 + vl * (a2 + vl * (a3 + vl * (a4 + vl * (a5 + vl * (a6 + vl * a7))))));
            charge = c0 * (inside + outside * (v - vl));
        end
    endfunction

    // a gate's on-resistance, a cubic in v within span and held at the edge beyond
    analog function real resistance;
        input v, span, r0, a1, a2, a3;
        real v, span, r0, a1, a2, a3, vl;
        begin
            vl = min(max(v, -span), span);
            resistance = r0 * (1 + vl * (a1 + vl * (a2 + vl * a3)));
        end
    endfunction

    analog begin
        threshold = V(vdd, vss) / 2;
        on = 1 - level(V(pd, vss), threshold, vlogic);

        // trim code and offset
        code = 32 * level(V(trim5, vss), threshold, vlogic) + 16 * level(V(trim4, vss), threshold, vlogic)
             + 8 * level(V(trim3, vss), threshold, vlogic) + 4 * level(V(trim2, vss), threshold, vlogic)
             + 2 * level(V(trim1, vss), threshold, vlogic) + level(V(trim0, vss), threshold, vlogic);
        delta = $temperature - `P_CELSIUS0 - tnom;
        vos = vos0 + vos_tc * delta + lsb * (1 + lsb_tc * delta) * (code - code0);

        // feedback divider, the tap as its norton source with the tap's own capacitance
        w = V(vout) - V(vref);
        I(vout, vref) <+ w / rdiv;
        fb_div = V(vref) + k1 * w + k2 * w * w + k3 * w * w * w;
        I(fb, vref) <+ (V(fb) - fb_div) / rtap;
        I(vout, fb) <+ ddt(cf * V(vout, fb));
        I(fb, vss) <+ ddt(charge(V(fb) - vt0, tspan, ctap, ctap_a1, ctap_a2, ctap_a3, ctap_a4, ctap_a5,
                                 ctap_a6, ctap_a7));

        // sense switch into the inverting input, which carries only the input's capacitance
        s = level(V(unity, vss), threshold, vlogic);
        I(fb, inn) <+ (1 - s) * V(fb, inn)
                      / resistance(V(fb) - vt0, tspan, ron_tap, ron_tap_a1, ron_tap_a2, ron_tap_a3);
        I(vout, inn) <+ s * V(vout, inn)
                        / resistance(V(vout) - vo0, wspan, ron_out, ron_out_a1, ron_out_a2, ron_out_a3);
        I(inn, vss) <+ ddt(cin_inn * V(inn, vss));

        // first stage into x
        d = V(vip) - vcm0;
        gm = gm1 * (1 + gm1_a1 * d + gm1_a2 * d * d);
        ve = V(vip) + vos - V(inn);

        // the stage's own poles lumped into one at fp1, on the error voltage
        I(y, vss) <+ V(y, vss) - ve;
        I(y, vss) <+ ddt(V(y, vss)) / (2 * `M_PI * fp1);
        // output conductance bending with x, on the tangent beyond uspan as below
        ux = V(x) - vx0;
        uxl = min(max(ux, -uspan), uspan);
        ir = (uxl + r1_a1 * uxl * uxl + r1_a2 * uxl * uxl * uxl
              + (1 + 2 * r1_a1 * uxl + 3 * r1_a2 * uxl * uxl) * (ux - uxl)) / r1;
        I(x, vss) <+ on * (imax * tanh(gm * V(y, vss) / imax) + ir);
        I(x, vss) <+ ddt(c1 * V(x, vss));

        // compensation, zc folds into x when rz is zero
        if (rz > 0)
            I(x, zc) <+ V(x, zc) / rz;
        else
            V(x, zc) <+ 0;
        I(zc, vout) <+ ddt(cc * V(zc, vout));

        // output stage, whose output conductance bends with the swing and with the drive
        // the polynomial holds within uspan of vg0 and wspan of vo0 and goes on along its
        // tangent beyond, because a cubic has a second, false resting point far off
        u = V(x) - vg0;
        ul = min(max(u, -uspan), uspan);
        wo = V(vout) - vo0;
        wol = min(max(wo, -wspan), wspan);
        I(vdd, vout) <+ on * (p0 + p1 * ul + p2 * ul * ul + p3 * ul * ul * ul
                              + (p1 + 2 * p2 * ul + 3 * p3 * ul * ul) * (u - ul)
                              - go * wol - go2 * wol * wol - go3 * wol * wol * wol
                              - (go + 2 * go2 * wol + 3 * go3 * wol * wol) * (wo - wol)
                              - gou * (ul * wo + (u - ul) * wol));
        I(vout, vss) <+ ddt(co * V(vout, vss));

        // power-down pulls x to vdd and leaves vout on the divider
        I(x, vdd) <+ (1 - on) * gpull * V(x, vdd);

        // input and supply
        I(vip, vss) <+ ddt(cin * V(vip, vss));
        I(vdd, vss) <+ on * iq;
    end
endmodule
