// Active inductor model

`include "disciplines.vams"

module ai(p, n, ibf, ibq, vdd, vss);
    inout p, n, ibf, ibq, vdd, vss;
    electrical p, n, ibf, ibq, vdd, vss;
    branch (p, n) inductor, shunt;

    // codes
    (* type="instance" *) parameter real code_f = 32 from [0:63];
    (* type="instance" *) parameter real code_q = 16 from [0:31];
    parameter real code_q_ref = 16;

    // Each element is its value at code_q_ref times a line in the centre code and a line in the
    // Q code, fitted per corner by benches/model.py
    parameter real inv_l0 = 1.0e6 from (0:inf);
    parameter real inv_l_f = 0.0;
    parameter real inv_l_q = 0.0;
    parameter real rs0 = 0.0;
    parameter real rs_f = 0.0;
    parameter real rs_q = 0.0;
    parameter real cnode0 = 0.4e-12 from (0:inf);
    parameter real cnode_f = 0.0;
    parameter real cnode_q = 0.0;
    parameter real g0 = 0.0;
    parameter real g_f = 0.0;
    parameter real g_q = 0.0;

    // cubic loss and noise current across the port, at the reference codes
    parameter real g3 = 0.0;
    parameter real noise_in_sq = 0.0 from [0:inf);

    // common mode and bias pins
    parameter real level = 0.6;
    parameter real gcm = 1.0e-3 from (0:inf);
    parameter real gpin = 1.0e-4 from (0:inf);

    real dq, inv_l, rs, cnode, g, vcm;

    analog begin
        dq = code_q - code_q_ref;
        inv_l = (inv_l0 + inv_l_f * code_f) * (1.0 + inv_l_q * dq);
        rs = (rs0 + rs_f * code_f) * (1.0 + rs_q * dq);
        cnode = (cnode0 + cnode_f * code_f) * (1.0 + cnode_q * dq);
        g = (g0 + g_f * code_f) * (1.0 + g_q * dq);

        // L in series with Rs across the port, shunted by the code conductance and its noise
        V(inductor) <+ rs * I(inductor) + ddt(I(inductor)) / inv_l;
        I(shunt) <+ g * V(shunt) + g3 * pow(V(shunt), 3);
        I(shunt) <+ white_noise(noise_in_sq, "port");

        // node capacitance, each side to vss
        I(p, vss) <+ ddt(cnode * V(p, vss));
        I(n, vss) <+ ddt(cnode * V(n, vss));

        // common-mode hold at the node level, no differential current
        vcm = 0.5 * (V(p, vss) + V(n, vss));
        I(p, vss) <+ 0.5 * gcm * (vcm - level);
        I(n, vss) <+ 0.5 * gcm * (vcm - level);

        // DAC outputs end in the master devices, here a conductance
        I(ibf, vss) <+ gpin * V(ibf, vss);
        I(ibq, vss) <+ gpin * V(ibq, vss);
    end
endmodule
