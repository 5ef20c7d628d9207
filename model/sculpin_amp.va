`include "constants.vams"
`include "disciplines.vams"

module sculpin_amp_model(XI, XO, RANGE, VDD, VSS);
    inout XI, XO, RANGE, VDD, VSS;
    electrical XI, XO, RANGE, VDD, VSS;
    electrical P1, P2;  // outputs of the preamplifier poles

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

    // COMMON
    parameter real rbias = 10e6 from (0:inf);       // Ohm, keeps a DC path at XI whatever g1 is
    parameter real vrange = 10e-3 from (0:inf);     // V, width of the RANGE blend
    parameter real gnode = 1e-3 from (0:inf);       // S, scale of the pole nodes

    real full, g0, isat, f1, f2, c1, g1, c2, g2, vxi, vxo;
    real v;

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

        // PREAMPLIFIER POLES
        v = V(XI, VSS) - vxi;
        I(P1, VSS) <+ gnode * (V(P1, VSS) - v) + gnode / (`M_TWO_PI * f1) * ddt(V(P1, VSS));
        I(P2, VSS) <+ gnode * (V(P2, VSS) - V(P1, VSS)) + gnode / (`M_TWO_PI * f2) * ddt(V(P2, VSS));

        // STAGE 3
        // A rising XI pulls current out of XO, so the amplifier inverts.
        I(XO, VSS) <+ isat * tanh(g0 * V(P2, VSS) / isat);

        // PORT ADMITTANCES
        I(XI, VSS) <+ (g1 + 1 / rbias) * v + c1 * ddt(V(XI, VSS));
        I(XO, VSS) <+ g2 * (V(XO, VSS) - vxo) + c2 * ddt(V(XO, VSS));
    end
endmodule
