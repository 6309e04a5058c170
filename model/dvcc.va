`include "disciplines.vams"

// conveyor matrix of one dvcc, ports in the order of the transistor cell
//   v(x) - v(ref) = beta1(s) v(y1, ref) - beta2(s) v(y2, ref) - (r_x + s l_x) i_x
//   i(zp1) = alpha_p1(s) i_x,  i(zp2) = alpha_p2(s) i_x,  i(zn) = -alpha_n(s) i_x
// with every tracking term h0 / (1 + s tau), i_x the current that leaves the x branch
// ahead of c_x, and z currents taken out of their pins
module dvcc(y1, y2, ref, x, xs, zp1, zp2, zn, ib, it, vdd, vss);
    inout y1, y2, ref, x, xs, zp1, zp2, zn, ib, it, vdd, vss;
    electrical y1, y2, ref, x, xs, zp1, zp2, zn, ib, it, vdd, vss;
    electrical x_source, track_y1, track_y2, copy_p1, copy_p2, copy_n;

    // voltage tracking, y to x
    parameter real beta1 = 1 from (0:inf);
    parameter real tau_beta1 = 0 from [0:inf);       // s
    parameter real beta2 = 1 from (0:inf);
    parameter real tau_beta2 = 0 from [0:inf);       // s

    // x port
    parameter real r_x = 0 from [0:inf);              // Ohm
    parameter real l_x = 0 from [0:inf);              // H
    parameter real c_x = 0 from [0:inf);              // F, to ground
    // the class-ab stage speeds the x loop up with its current: l_x / (1 + g1_x i_x + g2_x i_x^2)
    parameter real g1_x = 0;                          // 1/A
    parameter real g2_x = 0;                          // 1/A^2

    // current tracking, x to z
    parameter real alpha_p1 = 0.5 from (0:inf);
    parameter real tau_alpha_p1 = 0 from [0:inf);    // s
    parameter real alpha_p2 = 0.5 from (0:inf);
    parameter real tau_alpha_p2 = 0 from [0:inf);    // s
    parameter real alpha_n = 0.5 from (0:inf);
    parameter real tau_alpha_n = 0 from [0:inf);     // s
    // and the z- mirrors' pole with it: tau_alpha_n / (1 + h1_n i_x + h2_n i_x^2)
    parameter real h1_n = 0;                          // 1/A
    parameter real h2_n = 0;                          // 1/A^2
    // copy curvature: i_x (1 + k2 i_x + k3 i_x^2)
    parameter real k2_p = 0;                          // 1/A
    parameter real k3_p = 0;                          // 1/A^2
    parameter real k2_n = 0;                          // 1/A
    parameter real k3_n = 0;                          // 1/A^2

    // z+ compliance: each half of a copy leaves saturation as its pin nears its rail
    parameter real v_sat_n = 0 from [0:inf);          // V above vss where the sink half is half out
    parameter real v_sat_p = 0 from [0:inf);          // V below vdd where the source half is half out
    parameter real v_knee = 0.05 from (0:inf);        // V

    // y and z ports
    parameter real c_y1 = 0 from [0:inf);             // F, to ground
    parameter real c_y2 = 0 from [0:inf);             // F, to ground
    parameter real c_pair1 = 0 from [0:inf);          // F, y1 to xs through the pair's tail
    parameter real c_pair2 = 0 from [0:inf);          // F, y2 to ref through the pair's tail
    parameter real c_zp1 = 0 from [0:inf);            // F
    parameter real c_zp2 = 0 from [0:inf);            // F
    parameter real c_zn = 0 from [0:inf);             // F
    parameter real g_zp1 = 0 from [0:inf);            // S, about the analog ground
    parameter real g_zp2 = 0 from [0:inf);            // S
    parameter real g_zn = 0 from [0:inf);             // S

    // bias inputs and supply
    parameter real r_ib = 60e3 from (0:inf);          // Ohm
    parameter real r_it = 60e3 from (0:inf);          // Ohm
    parameter real i_supply = 0 from [0:inf);         // A

    // internal states carry a current as its voltage across r_state, so that they sit
    // near the size of the node voltages and the solver's voltage tolerance serves them
    parameter real r_state = 1e3 from (0:inf);        // Ohm

    real i_x, copy_p, copy_n_level, headroom_p1, headroom_p2;

    analog begin
        // tracking poles, one state each
        I(track_y1) <+ V(track_y1) - beta1 * V(y1, ref) + tau_beta1 * ddt(V(track_y1));
        I(track_y2) <+ V(track_y2) - beta2 * V(y2, ref) + tau_beta2 * ddt(V(track_y2));

        // x branch
        V(x_source, vss) <+ V(ref, vss) + V(track_y1) - V(track_y2);
        i_x = I(x_source, x);
        V(x_source, x) <+ r_x * i_x + l_x * ddt(i_x) / (1 + g1_x * i_x + g2_x * i_x * i_x);
        I(x, vss) <+ c_x * ddt(V(x, vss));

        // z copies
        copy_p = i_x + k2_p * i_x * i_x + k3_p * i_x * i_x * i_x;
        copy_n_level = i_x + k2_n * i_x * i_x + k3_n * i_x * i_x * i_x;
        I(copy_p1) <+ V(copy_p1) - r_state * alpha_p1 * copy_p + tau_alpha_p1 * ddt(V(copy_p1));
        I(copy_p2) <+ V(copy_p2) - r_state * alpha_p2 * copy_p + tau_alpha_p2 * ddt(V(copy_p2));
        I(copy_n) <+ V(copy_n) - r_state * alpha_n * copy_n_level
            + tau_alpha_n * ddt(V(copy_n)) / (1 + h1_n * i_x + h2_n * i_x * i_x);

        headroom_p1 = 0.5 / (1 + limexp((v_sat_n - V(zp1, vss)) / v_knee)) + 0.5 / (1 + limexp((v_sat_p - V(vdd, zp1)) / v_knee));
        headroom_p2 = 0.5 / (1 + limexp((v_sat_n - V(zp2, vss)) / v_knee)) + 0.5 / (1 + limexp((v_sat_p - V(vdd, zp2)) / v_knee));
        I(zp1, vss) <+ -headroom_p1 * V(copy_p1) / r_state + g_zp1 * V(zp1, ref) + c_zp1 * ddt(V(zp1, vss));
        I(zp2, vss) <+ -headroom_p2 * V(copy_p2) / r_state + g_zp2 * V(zp2, ref) + c_zp2 * ddt(V(zp2, vss));
        I(zn, vss) <+ V(copy_n) / r_state + g_zn * V(zn, ref) + c_zn * ddt(V(zn, vss));

        // y ports, bias inputs and supply
        I(y1, vss) <+ c_y1 * ddt(V(y1, vss));
        I(y2, vss) <+ c_y2 * ddt(V(y2, vss));
        I(y1, xs) <+ c_pair1 * ddt(V(y1, xs));
        I(y2, ref) <+ c_pair2 * ddt(V(y2, ref));
        I(ib, vss) <+ V(ib, vss) / r_ib;
        I(it, vss) <+ V(it, vss) / r_it;
        I(vdd, vss) <+ i_supply;
    end
endmodule
