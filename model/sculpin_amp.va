`include "constants.vams"
`include "disciplines.vams"

module sculpin_amp_model(XI, XO, XN, RANGE, VDD, VSS);
    inout XI, XO, XN, RANGE, VDD, VSS;
    electrical XI, XO, XN, RANGE, VDD, VSS;
    electrical P1, P2;  // outputs of the preamplifier poles
    electrical N;       // neutralizer output, the bottom of cn

    // FULL RANGE
    parameter real g0_full = 50e-3 from (0:inf);    // S, transconductance below the poles
    parameter real isat_full = 1e-3 from (0:inf);   // A
    parameter real f1_full = 0.45e9 from (0:inf);   // Hz
    parameter real f2_full = 1.5e9 from (0:inf);    // Hz
    parameter real c1_full = 0.1e-12 from [0:inf);  // F at XI
    parameter real g1_full = 0.1e-3;                // S at XI
    parameter real c2_full = 0.5e-12 from [0:inf);  // F at XO
    parameter real g2_full = 0.8e-3;                // S at XO
    parameter real vxi_full = 0.55;                 // V, XI bias
    parameter real vxo_full = 0.53;                 // V, XO level
    parameter real a_full = 1.4 from (0:inf);       // neutralizer gain, XO to N
    parameter real isatn_full = 0.1e-3 from (0:inf); // A, neutralizer saturation into N
    parameter real fn_full = 2.2e9 from (0:inf);    // Hz, neutralizer pole
    parameter real cn_full = 8e-15 from [0:inf);    // F, N to XN
    parameter real bn_full = 0;                     // 1/V^2, the neutralizer's expansion before its tanh
    parameter real vq_full = 100 from (0:inf);      // V, where the capacitance at N has doubled
    parameter real dhi_full = 0.4 from (0:inf);     // V, XO rise at which the stage 3 load leaves saturation
    parameter real dlo_full = 0.4 from (0:inf);     // V, XO fall at which M3 leaves saturation
    parameter real ghi_full = 0 from [0:inf);       // S, added sink conductance beyond dhi
    parameter real glo_full = 0 from [0:inf);       // S, lost sink conductance beyond dlo
    parameter real wclip_full = 0.03 from (0:inf);  // V, width of both knees

    // ECONOMY RANGE
    parameter real g0_econ = 50e-3 from (0:inf);
    parameter real isat_econ = 0.5e-3 from (0:inf);
    parameter real f1_econ = 0.45e9 from (0:inf);
    parameter real f2_econ = 1.5e9 from (0:inf);
    parameter real c1_econ = 0.1e-12 from [0:inf);
    parameter real g1_econ = 0.1e-3;
    parameter real c2_econ = 0.5e-12 from [0:inf);
    parameter real g2_econ = 0.8e-3;
    parameter real vxi_econ = 0.55;
    parameter real vxo_econ = 0.53;
    parameter real a_econ = 1.4 from (0:inf);
    parameter real isatn_econ = 0.1e-3 from (0:inf);
    parameter real fn_econ = 2.2e9 from (0:inf);
    parameter real cn_econ = 8e-15 from [0:inf);
    parameter real bn_econ = 0;
    parameter real vq_econ = 100 from (0:inf);
    parameter real dhi_econ = 0.4 from (0:inf);
    parameter real dlo_econ = 0.4 from (0:inf);
    parameter real ghi_econ = 0 from [0:inf);
    parameter real glo_econ = 0 from [0:inf);
    parameter real wclip_econ = 0.03 from (0:inf);

    // COMMON
    parameter real rbias = 10e6 from (0:inf);       // Ohm, keeps a DC path at XI whatever g1 is
    parameter real vrange = 10e-3 from (0:inf);     // V, width of the RANGE blend
    parameter real gnode = 1e-3 from (0:inf);       // S, scale of the pole nodes and of N

    real full, g0, isat, f1, f2, c1, g1, c2, g2, vxi, vxo, a, isatn, fn, cn;
    real dhi, dlo, ghi, glo, wclip, bn, vq;
    real v, vo;

    analog begin
        // RANGE BLEND
        full = 0.5 * (1 + tanh((V(RANGE, VSS) - 0.5 * V(VDD, VSS)) / vrange));
        g0 = full * g0_full + (1 - full) * g0_econ;
        isat = full * isat_full + (1 - full) * isat_econ;
        f1 = full * f1_full + (1 - full) * f1_econ;
        f2 = full * f2_full + (1 - full) * f2_econ;
        c1 = full * c1_full + (1 - full) * c1_econ;
        g1 = full * g1_full + (1 - full) * g1_econ;
        c2 = full * c2_full + (1 - full) * c2_econ;
        g2 = full * g2_full + (1 - full) * g2_econ;
        vxi = full * vxi_full + (1 - full) * vxi_econ;
        vxo = full * vxo_full + (1 - full) * vxo_econ;
        a = full * a_full + (1 - full) * a_econ;
        isatn = full * isatn_full + (1 - full) * isatn_econ;
        fn = full * fn_full + (1 - full) * fn_econ;
        cn = full * cn_full + (1 - full) * cn_econ;
        dhi = full * dhi_full + (1 - full) * dhi_econ;
        dlo = full * dlo_full + (1 - full) * dlo_econ;
        ghi = full * ghi_full + (1 - full) * ghi_econ;
        glo = full * glo_full + (1 - full) * glo_econ;
        wclip = full * wclip_full + (1 - full) * wclip_econ;
        bn = full * bn_full + (1 - full) * bn_econ;
        vq = full * vq_full + (1 - full) * vq_econ;

        // PREAMPLIFIER POLES
        v = V(XI, VSS) - vxi;
        I(P1, VSS) <+ gnode * (V(P1, VSS) - v) + gnode / (`M_TWO_PI * f1) * ddt(V(P1, VSS));
        I(P2, VSS) <+ gnode * (V(P2, VSS) - V(P1, VSS)) + gnode / (`M_TWO_PI * f2) * ddt(V(P2, VSS));

        // STAGE 3
        // A rising XI pulls current out of XO, so the amplifier inverts.
        I(XO, VSS) <+ isat * tanh(g0 * V(P2, VSS) / isat);

        // FEEDTHROUGH NEUTRALIZER
        // A rising XO pulls N down, so cn carries current out of XN against the resonator's Cf.
        // The transistors' gain rises with swing before it compresses, and the capacitance at N
        // grows with the swing there, which adds lag.
        vo = V(XO, VSS) - vxo;
        I(N, VSS) <+ gnode * V(N, VSS)
                     + gnode / (`M_TWO_PI * fn) * ddt(V(N, VSS) + pow(V(N, VSS), 3) / (3 * vq * vq))
                     + isatn * tanh(a * gnode * vo * (1 + bn * vo * vo) / isatn);
        I(XN, N) <+ cn * ddt(V(XN, N));

        // PORT ADMITTANCES
        I(XI, VSS) <+ (g1 + 1 / rbias) * v + c1 * ddt(V(XI, VSS));
        I(XO, VSS) <+ g2 * vo + c2 * ddt(V(XO, VSS));

        // XO SWING LIMIT
        // XO swings some 15 times XI, close to both rails. Beyond dhi the stage 3 load leaves
        // saturation and the sink current rises; beyond dlo M3 does and it falls.
        I(XO, VSS) <+ ghi * wclip * ln(1 + exp((vo - dhi) / wclip))
                      - glo * wclip * ln(1 + exp((-vo - dlo) / wclip));
    end
endmodule
