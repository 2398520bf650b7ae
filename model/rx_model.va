// ------------------------------------------------------------
// rx_model.va : receiver behavioural model, fitted per corner
// ------------------------------------------------------------
// Each RF stage is y = a1 x + a3 x^3 into a second-order band-pass, a tank of
// unit conductance with the stage's fitted centre f0 and Q, scaled to unity
// gain at f_ref, so that a1 and a3 stay the terms fitted there. A first-order
// all-pass, 2 LP - 1 on a node of unit conductance, then gives the rest of the
// stage's phase at f_ref. A negative a1 stands for 180 deg, so every
// all-pass phase lies in (-180, 0]. Each mixer multiplies its input stage by
// 2 cos of its LO and feeds one baseband pole; its a1 and a3 are the
// conversion terms, IF amplitude = a1 A + 3/4 a3 A^3 for an RF tone of A.

`include "constants.vams"
`include "disciplines.vams"

module rx_model(rfin, ip, in, qp, qn);
    inout rfin, ip, in, qp, qn;
    electrical rfin, ip, in, qp, qn;
    electrical lna, rf, lna_bp, lna_il, lna_lp, pre_bp, pre_il, pre_lp, bbi, bbq;

    // input port
    parameter real r_in = 50;

    // LNA and pre-amp
    parameter real lna_a1 = 1;
    parameter real lna_a3 = 0;
    parameter real lna_phase = 0;
    parameter real lna_f0 = 2.45e9;
    parameter real lna_q = 1;
    parameter real pre_a1 = 1;
    parameter real pre_a3 = 0;
    parameter real pre_phase = 0;
    parameter real pre_f0 = 2.45e9;
    parameter real pre_q = 1;

    // mixers
    parameter real mxi_a1 = 1;
    parameter real mxi_a3 = 0;
    parameter real mxi_phase = 0;
    parameter real mxq_a1 = 1;
    parameter real mxq_a3 = 0;
    parameter real mxq_phase = 0;
    parameter real f_pole = 100e6;
    parameter real v_cm = 0.9;

    // LO and the frequency of the stage phases
    parameter real f_lo = 2.44e9;
    parameter real lo_lag = 90;
    parameter real f_ref = 2.45e9;

    real w_lna, w_pre, w_pole, x, y, lo_i, lo_q, bb_i, bb_q;
    real c_lna, l_lna, g_lna, c_pre, l_pre, g_pre;

    analog begin
        // tanks of unit conductance: C = Q / w0, L = 1 / (w0 Q)
        c_lna = lna_q / (`M_TWO_PI * lna_f0);
        l_lna = 1 / (`M_TWO_PI * lna_f0 * lna_q);
        g_lna = sqrt(1 + pow(lna_q * (f_ref / lna_f0 - lna_f0 / f_ref), 2));
        c_pre = pre_q / (`M_TWO_PI * pre_f0);
        l_pre = 1 / (`M_TWO_PI * pre_f0 * pre_q);
        g_pre = sqrt(1 + pow(pre_q * (f_ref / pre_f0 - pre_f0 / f_ref), 2));

        // all-pass corners: phase -2 atan(f_ref / f_c)
        w_lna = `M_TWO_PI * f_ref / tan(-lna_phase * `M_PI / 360 + 1e-9);
        w_pre = `M_TWO_PI * f_ref / tan(-pre_phase * `M_PI / 360 + 1e-9);
        w_pole = `M_TWO_PI * f_pole;
        $bound_step(0.05 / f_lo);

        // 50 ohm input
        I(rfin) <+ V(rfin) / r_in;

        // LNA
        x = V(rfin);
        y = lna_a1 * x + lna_a3 * x * x * x;
        I(lna_bp) <+ V(lna_bp) + ddt(c_lna * V(lna_bp)) + V(lna_il) - g_lna * y;
        I(lna_il) <+ ddt(l_lna * V(lna_il)) - V(lna_bp);
        I(lna_lp) <+ V(lna_lp) - V(lna_bp) + ddt(V(lna_lp)) / w_lna;
        V(lna) <+ 2 * V(lna_lp) - V(lna_bp);

        // pre-amp, differential output as one node
        x = V(lna);
        y = pre_a1 * x + pre_a3 * x * x * x;
        I(pre_bp) <+ V(pre_bp) + ddt(c_pre * V(pre_bp)) + V(pre_il) - g_pre * y;
        I(pre_il) <+ ddt(l_pre * V(pre_il)) - V(pre_bp);
        I(pre_lp) <+ V(pre_lp) - V(pre_bp) + ddt(V(pre_lp)) / w_pre;
        V(rf) <+ 2 * V(pre_lp) - V(pre_bp);

        // quadrature LO, Q lagging I
        lo_i = cos(`M_TWO_PI * f_lo * $abstime + mxi_phase * `M_PI / 180);
        lo_q = cos(`M_TWO_PI * f_lo * $abstime + (mxq_phase - lo_lag) * `M_PI / 180);

        // mixers and their baseband poles
        y = V(rf);
        bb_i = 2 * (mxi_a1 * y + mxi_a3 * y * y * y) * lo_i;
        bb_q = 2 * (mxq_a1 * y + mxq_a3 * y * y * y) * lo_q;
        I(bbi) <+ V(bbi) - bb_i + ddt(V(bbi)) / w_pole;
        I(bbq) <+ V(bbq) - bb_q + ddt(V(bbq)) / w_pole;
        V(ip) <+ v_cm + V(bbi) / 2;
        V(in) <+ v_cm - V(bbi) / 2;
        V(qp) <+ v_cm + V(bbq) / 2;
        V(qn) <+ v_cm - V(bbq) / 2;
    end
endmodule
