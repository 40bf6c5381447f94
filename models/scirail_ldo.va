// ---------------------------------------------------------------------------
// scirail_ldo.va: macro model of VOUT, continuous time
// ---------------------------------------------------------------------------
// parameters: fitted from block simulations at the corner (benches/model_bench.py)

`include "disciplines.vams"
`include "constants.vams"

module scirail_ldo(vin, vout, vg, amp, vss);
    inout vin, vout, vg, amp, vss;
    electrical vin, vout, vg, amp, vss;
    electrical hpo01, hpo2, hpo20, hpa;

    // set point
    parameter real vset = 1.2;
    parameter real beta = 0.5;          // FBE / VOUT, trim code 8

    // error amplifier, FBE to AMPOUT
    parameter real gm_ea = 40e-6;       // S, at FBE
    parameter real r_ea = 2.5e8;        // Ohm
    parameter real c_amp = 3.0e-12;     // F, CC and the buffer's input
    parameter real isrc_ea = 2e-6;      // A, AMPOUT rising
    parameter real isnk_ea = 2e-6;      // A, AMPOUT falling
    parameter real vamp0 = 2.0;         // V, AMPOUT at the fitted point

    // buffer, AMPOUT to VG, at 0.1, 2 and 20 mA through the pass device
    parameter real vos_b = 0.0;         // V, VG - AMPOUT
    parameter real gm_b01 = 1e-3;       // S
    parameter real gm_b2 = 1e-3;
    parameter real gm_b20 = 1e-3;
    parameter real isrc_b01 = 50e-6;    // A, VG rising
    parameter real isrc_b2 = 50e-6;
    parameter real isrc_b20 = 50e-6;
    parameter real isnk_b01 = 50e-6;    // A, VG falling
    parameter real isnk_b2 = 50e-6;
    parameter real isnk_b20 = 50e-6;
    parameter real c_b = 0.2e-12;       // F, buffer output to VSS

    // TBC boost: AMPOUT's rise, high-passed, raises the buffer's source limit
    parameter real k_tbc = 0.0;         // 1/V
    parameter real tau_tbc = 50e-9;     // s

    // transient pull-up MPT2: VOUT's fall, high-passed through CFT and RT,
    // at 0.1, 2 and 20 mA through the pass device
    parameter real tau_ft01 = 40e-9;    // s, RT (CFT + CGT)
    parameter real tau_ft2 = 40e-9;
    parameter real tau_ft20 = 40e-9;
    parameter real i_pu01 = 1e-3;       // A, EKV specific current
    parameter real i_pu2 = 1e-3;
    parameter real i_pu20 = 1e-3;
    parameter real k_pu01 = 20.0;       // 1/V, GT drop per VOUT drop over n Ut
    parameter real k_pu2 = 20.0;
    parameter real k_pu20 = 20.0;
    parameter real x_pu01 = -6.0;       // idle: (VGB - VGT0 - |Vt|) / (n Ut)
    parameter real x_pu2 = -6.0;
    parameter real x_pu20 = -6.0;

    // pass device, NMOS follower: ID = is_p ln^2(1 + exp((Vgs - vt_p) / (2 n_p Ut)))
    parameter real is_p = 0.1;          // A
    parameter real vt_p = 0.9;          // V
    parameter real n_p = 1.3;
    parameter real ut_p = 0.02585;      // V, kT/q at the corner
    parameter real cgs01 = 3e-12;       // F, VG to VOUT at 0.1 mA
    parameter real cgs2 = 5e-12;        // F, at 2 mA
    parameter real cgs20 = 8e-12;       // F, at 20 mA
    parameter real cgx01 = 3e-12;       // F, Cgd + Cgb, VG to VIN and VSS, at 0.1 mA
    parameter real cgx2 = 3e-12;        // F, at 2 mA
    parameter real cgx20 = 3e-12;       // F, at 20 mA

    real vgs, id, vgs01, vgs2, vgs20, qa, qb, gm_b, isrc_b, isnk_b, ib, vfb, iea, ipu, wt;

    analog function real ekv;
        input a;
        real a;
        begin
            if (a > 40.0)
                ekv = a * a;
            else
                ekv = ln(1.0 + exp(a)) ** 2;
        end
    endfunction

    // Vgs at a drain current, the inverse of ID(Vgs)
    analog function real vgs_of;
        input i, is, vt, n, ut;
        real i, is, vt, n, ut;
        begin
            vgs_of = vt + 2.0 * n * ut * ln(exp(sqrt(i / is)) - 1.0);
        end
    endfunction

    // charge of a unit tanh step in C from v1 to v2:
    // integral of (1 + tanh((v - vm) / dv)) dv, vm and dv their mid-point and half-span;
    // ln cosh(u) = |u| + ln(1 + exp(-2 |u|)) - ln 2
    analog function real qstep;
        input v, v1, v2;
        real v, v1, v2, vm, dv, u;
        begin
            vm = 0.5 * (v1 + v2);
            dv = 0.5 * (v2 - v1);
            u = abs(v - vm) / dv;
            qstep = v + dv * (u + ln(1.0 + exp(-2.0 * u)) - `M_LN2);
        end
    endfunction

    // a figure at ID by its values at 0.1, 2 and 20 mA, straight between them
    analog function real at_load;
        input i, a01, a2, a20;
        real i, a01, a2, a20;
        begin
            if (i < 2e-3)
                at_load = a2 + (a2 - a01) * (i - 2e-3) / 1.9e-3;
            else
                at_load = a2 + (a20 - a2) * (i - 2e-3) / 18e-3;
        end
    endfunction

    // MPT2's current above its idle, at a high-passed VOUT of hpo
    analog function real mpt2;
        input hpo, i, x, k;
        real hpo, i, x, k;
        begin
            mpt2 = i * (ekv((x - k * hpo) / 2.0) - ekv(x / 2.0));
        end
    endfunction

    // limit: ilim tanh(x / ilim), ilim by the sign of x
    analog function real lim2;
        input x, ip, in;
        real x, ip, in;
        begin
            if (x > 0.0)
                lim2 = ip * tanh(x / ip);
            else
                lim2 = in * tanh(x / in);
        end
    endfunction

    analog begin
        // pass device
        vgs = V(vg, vout);
        vgs01 = vgs_of(0.1e-3, is_p, vt_p, n_p, ut_p);
        vgs2 = vgs_of(2e-3, is_p, vt_p, n_p, ut_p);
        vgs20 = vgs_of(20e-3, is_p, vt_p, n_p, ut_p);
        id = is_p * ekv((vgs - vt_p) / (2.0 * n_p * ut_p));
        I(vin, vout) <+ id;
        // gate charge: C(v) = c01 + (c2 - c01) s1(v) + (c20 - c2) s2(v),
        // s1 and s2 tanh steps over Vgs(0.1 to 2 mA) and Vgs(2 to 20 mA)
        qa = qstep(vgs, vgs01, vgs2);
        qb = qstep(vgs, vgs2, vgs20);
        I(vg, vout) <+ ddt(cgs01 * vgs + 0.5 * (cgs2 - cgs01) * qa + 0.5 * (cgs20 - cgs2) * qb);
        I(vg, vss) <+ ddt((cgx01 + c_b) * V(vg, vss))
                      + ddt(0.5 * (cgx2 - cgx01) * qa + 0.5 * (cgx20 - cgx2) * qb);

        // error amplifier
        vfb = beta * V(vout, vss);
        iea = lim2(gm_ea * (beta * vset - vfb), isrc_ea, isnk_ea);
        I(vss, amp) <+ iea;
        I(amp, vss) <+ (V(amp, vss) - vamp0) / r_ea + c_amp * ddt(V(amp, vss));

        // TBC: hpa is AMPOUT high-passed (tau_tbc), positive part boosts the source
        I(hpa, vss) <+ 1e-3 * (V(hpa, vss) + tau_tbc * ddt(V(hpa, vss) - V(amp, vss)));
        wt = max(V(hpa, vss), 0.0);

        // buffer, by load point (the replica mirrors ID into its bias)
        gm_b = at_load(id, gm_b01, gm_b2, gm_b20);
        isrc_b = at_load(id, isrc_b01, isrc_b2, isrc_b20) * (1.0 + k_tbc * wt);
        isnk_b = at_load(id, isnk_b01, isnk_b2, isnk_b20);
        ib = lim2(gm_b * (V(amp, vss) + vos_b - V(vg, vss)), isrc_b, isnk_b);
        I(vss, vg) <+ ib;

        // pull-up: hpo is VOUT high-passed (tau_ft); a fall (hpo < 0) opens MPT2
        I(hpo01, vss) <+ 1e-3 * (V(hpo01, vss) + tau_ft01 * ddt(V(hpo01, vss) - V(vout, vss)));
        I(hpo2, vss) <+ 1e-3 * (V(hpo2, vss) + tau_ft2 * ddt(V(hpo2, vss) - V(vout, vss)));
        I(hpo20, vss) <+ 1e-3 * (V(hpo20, vss) + tau_ft20 * ddt(V(hpo20, vss) - V(vout, vss)));
        ipu = at_load(id, mpt2(V(hpo01, vss), i_pu01, x_pu01, k_pu01),
                      mpt2(V(hpo2, vss), i_pu2, x_pu2, k_pu2),
                      mpt2(V(hpo20, vss), i_pu20, x_pu20, k_pu20));
        I(vss, vg) <+ ipu;
    end
endmodule
