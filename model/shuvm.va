`include "disciplines.vams"

module shuvm_model(rf_in_p, rf_in_n, rf_out_p, rf_out_n, vdd, vss, ibias, en, sign_i, sign_q,
                   code_i4, code_i3, code_i2, code_i1, code_i0, code_q4, code_q3, code_q2, code_q1, code_q0);
    inout rf_in_p, rf_in_n, rf_out_p, rf_out_n, vdd, vss, ibias;
    input en, sign_i, sign_q, code_i4, code_i3, code_i2, code_i1, code_i0, code_q4, code_q3, code_q2, code_q1, code_q0;
    electrical rf_in_p, rf_in_n, rf_out_p, rf_out_n, vdd, vss, ibias, en, sign_i, sign_q;
    electrical code_i4, code_i3, code_i2, code_i1, code_i0, code_q4, code_q3, code_q2, code_q1, code_q0;
    electrical f_p, f_n, i_p, i_n, q_p, q_n, ai_p, ai_n, aq_p, aq_n;
    electrical ion_p, ion_n, ioff_p, ioff_n, qon_p, qon_n, qoff_p, qoff_n;
    electrical out_p, out_n, winding;

    // input coupling and feed
    parameter real c_in = 6e-12 from (0:inf);
    parameter real g_feed = 1e-4 from [0:inf);
    parameter real c_input = 2e-14 from [0:inf);

    // rc-cr filter and its bank
    parameter real r_lowpass = 100 from (0:inf);
    parameter real r_highpass = 100 from (0:inf);
    parameter real c_resistor = 5e-15 from [0:inf);
    parameter real c_lowpass = 2.2e-13 from (0:inf);
    parameter real c_highpass = 2.2e-13 from (0:inf);
    parameter real c_unit = 4.5e-15 from (0:inf);
    parameter real tau_switch = 1.5e-12 from (0:inf);
    parameter real c_junction = 2e-15 from [0:inf);
    parameter real c_off = 1e-15 from [0:inf);
    parameter real c_shunt = 2e-14 from [0:inf);

    // quadrant switches and gate coupling
    parameter real r_switch = 100 from (0:inf);
    parameter real c_load_i = 8e-14 from (0:inf);
    parameter real c_load_q = 8e-14 from (0:inf);
    parameter real gate_ratio_i = 0.9 from (0:inf);
    parameter real gate_ratio_q = 0.9 from (0:inf);
    parameter real sign_gain_i = 1 from (0:inf);
    parameter real sign_gain_q = 1 from (0:inf);

    // vga transconductance a + j omega b, each a polynomial in x = code / 31
    parameter real a0_i = 0;
    parameter real a1_i = 0;
    parameter real a2_i = 0;
    parameter real a3_i = 0;
    parameter real a4_i = 0;
    parameter real a5_i = 0;
    parameter real b0_i = 0;
    parameter real b1_i = 0;
    parameter real b2_i = 0;
    parameter real b3_i = 0;
    parameter real b4_i = 0;
    parameter real b5_i = 0;
    parameter real a0_q = 0;
    parameter real a1_q = 0;
    parameter real a2_q = 0;
    parameter real a3_q = 0;
    parameter real a4_q = 0;
    parameter real a5_q = 0;
    parameter real b0_q = 0;
    parameter real b1_q = 0;
    parameter real b2_q = 0;
    parameter real b3_q = 0;
    parameter real b4_q = 0;
    parameter real b5_q = 0;

    // summing node and tank
    parameter real g_node = 1e-4 from [0:inf);
    parameter real c_node = 1e-13 from [0:inf);
    parameter real g_unit_i = 0;
    parameter real c_unit_i = 0;
    parameter real g_unit_q = 0;
    parameter real c_unit_q = 0;
    parameter real g_share_i = 0;
    parameter real c_share_i = 0;
    parameter real g_share_q = 0;
    parameter real c_share_q = 0;
    parameter real l_tank = 2.66e-9 from (0:inf);
    parameter real r_tank = 10 from (0:inf);
    parameter real c_winding = 8e-15 from [0:inf);
    parameter real out_ratio = 0.7 from (0:inf);

    // calibration
    parameter real r_replica = 15e3 from (0:inf);
    parameter real c_replica = 1.4e-12 from (0:inf);
    parameter real c_replica_unit = 3e-14 from (0:inf);
    parameter real charge_ratio = 1 from (0:inf);
    parameter real period = 25e-9 from (0:inf);
    // a code of 0 to 31 here holds the bank there, as the benches need to compare at one code
    parameter integer trim_code = -1 from [-1:31];

    // ibias sinks its current through a diode of about 0.6 V
    parameter real r_bias = 12e3 from (0:inf);
    parameter real leak = 1e-12 from (0:inf);
    parameter real r_drive = 1e-3 from (0:inf);

    real high, code_i, code_q, x_i, x_q, sign_factor_i, sign_factor_q;
    real a_i, b_i, a_q, b_q, on, off, unit_g, gate_i, gate_q, limit, share_i, share_q;
    integer code;
    (* desc = "trim code that the calibration finds, or the one held by trim_code" *) integer trim;

    analog begin
        high = 0.5 * V(vdd, vss);

        // pins
        code_i = (V(code_i4, vss) > high ? 16 : 0) + (V(code_i3, vss) > high ? 8 : 0) + (V(code_i2, vss) > high ? 4 : 0)
               + (V(code_i1, vss) > high ? 2 : 0) + (V(code_i0, vss) > high ? 1 : 0);
        code_q = (V(code_q4, vss) > high ? 16 : 0) + (V(code_q3, vss) > high ? 8 : 0) + (V(code_q2, vss) > high ? 4 : 0)
               + (V(code_q1, vss) > high ? 2 : 0) + (V(code_q0, vss) > high ? 1 : 0);
        if (V(en, vss) < high) begin
            code_i = 0;
            code_q = 0;
        end
        sign_factor_i = V(sign_i, vss) > high ? -sign_gain_i : 1;
        sign_factor_q = V(sign_q, vss) > high ? -sign_gain_q : 1;

        // calibration outcome: the largest code whose replica capacitance lies below charge_ratio T / R
        limit = charge_ratio * period / r_replica;
        trim = 0;
        for (code = 1; code <= 31; code = code + 1)
            if (c_replica + code * c_replica_unit < limit)
                trim = code;
        if (trim_code >= 0)
            trim = trim_code;
        I(ibias, vss) <+ V(ibias, vss) / r_bias;

        // input coupling and feed
        I(rf_in_p, f_p) <+ c_in * ddt(V(rf_in_p, f_p));
        I(rf_in_n, f_n) <+ c_in * ddt(V(rf_in_n, f_n));
        I(f_p, vss) <+ g_feed * V(f_p, vss) + (c_input + c_resistor / 2) * ddt(V(f_p, vss));
        I(f_n, vss) <+ g_feed * V(f_n, vss) + (c_input + c_resistor / 2) * ddt(V(f_n, vss));

        // i arms, lowpass, bank switches toward the mid node
        on = trim;
        off = 31 - trim;
        unit_g = c_unit / tau_switch;
        I(f_p, i_p) <+ V(f_p, i_p) / r_lowpass;
        I(f_n, i_n) <+ V(f_n, i_n) / r_lowpass;
        I(i_p, vss) <+ (c_lowpass + c_shunt + c_resistor / 2) * ddt(V(i_p, vss));
        I(i_n, vss) <+ (c_lowpass + c_shunt + c_resistor / 2) * ddt(V(i_n, vss));
        I(i_p, ion_p) <+ on * c_unit * ddt(V(i_p, ion_p));
        I(i_n, ion_n) <+ on * c_unit * ddt(V(i_n, ion_n));
        I(ion_p, vss) <+ (on * unit_g + leak) * V(ion_p, vss) + on * c_junction * ddt(V(ion_p, vss));
        I(ion_n, vss) <+ (on * unit_g + leak) * V(ion_n, vss) + on * c_junction * ddt(V(ion_n, vss));
        I(i_p, ioff_p) <+ off * c_unit * ddt(V(i_p, ioff_p));
        I(i_n, ioff_n) <+ off * c_unit * ddt(V(i_n, ioff_n));
        I(ioff_p, vss) <+ leak * V(ioff_p, vss) + off * (c_off + c_junction) * ddt(V(ioff_p, vss));
        I(ioff_n, vss) <+ leak * V(ioff_n, vss) + off * (c_off + c_junction) * ddt(V(ioff_n, vss));

        // q arms, highpass, bank switches toward the input
        I(f_p, q_p) <+ c_highpass * ddt(V(f_p, q_p));
        I(f_n, q_n) <+ c_highpass * ddt(V(f_n, q_n));
        I(q_p, qon_p) <+ on * c_unit * ddt(V(q_p, qon_p));
        I(q_n, qon_n) <+ on * c_unit * ddt(V(q_n, qon_n));
        I(qon_p, f_p) <+ (on * unit_g + leak) * V(qon_p, f_p);
        I(qon_n, f_n) <+ (on * unit_g + leak) * V(qon_n, f_n);
        I(qon_p, vss) <+ on * c_junction * ddt(V(qon_p, vss));
        I(qon_n, vss) <+ on * c_junction * ddt(V(qon_n, vss));
        I(q_p, qoff_p) <+ off * c_unit * ddt(V(q_p, qoff_p));
        I(q_n, qoff_n) <+ off * c_unit * ddt(V(q_n, qoff_n));
        I(qoff_p, f_p) <+ leak * V(qoff_p, f_p) + off * c_off * ddt(V(qoff_p, f_p));
        I(qoff_n, f_n) <+ leak * V(qoff_n, f_n) + off * c_off * ddt(V(qoff_n, f_n));
        I(qoff_p, vss) <+ off * c_junction * ddt(V(qoff_p, vss));
        I(qoff_n, vss) <+ off * c_junction * ddt(V(qoff_n, vss));
        I(q_p, vss) <+ V(q_p, vss) / r_highpass + (c_shunt + c_resistor / 2) * ddt(V(q_p, vss));
        I(q_n, vss) <+ V(q_n, vss) / r_highpass + (c_shunt + c_resistor / 2) * ddt(V(q_n, vss));

        // quadrant switches into the coupled gates, whose wiring in the drawn core differs between the paths
        I(i_p, ai_p) <+ V(i_p, ai_p) / r_switch;
        I(i_n, ai_n) <+ V(i_n, ai_n) / r_switch;
        I(q_p, aq_p) <+ V(q_p, aq_p) / r_switch;
        I(q_n, aq_n) <+ V(q_n, aq_n) / r_switch;
        I(ai_p, vss) <+ c_load_i * ddt(V(ai_p, vss));
        I(ai_n, vss) <+ c_load_i * ddt(V(ai_n, vss));
        I(aq_p, vss) <+ c_load_q * ddt(V(aq_p, vss));
        I(aq_n, vss) <+ c_load_q * ddt(V(aq_n, vss));
        gate_i = sign_factor_i * gate_ratio_i * V(ai_p, ai_n);
        gate_q = sign_factor_q * gate_ratio_q * V(aq_p, aq_n);

        // vgas, current into out_p
        x_i = code_i / 31;
        x_q = code_q / 31;
        a_i = a0_i + x_i * (a1_i + x_i * (a2_i + x_i * (a3_i + x_i * (a4_i + x_i * a5_i))));
        b_i = b0_i + x_i * (b1_i + x_i * (b2_i + x_i * (b3_i + x_i * (b4_i + x_i * b5_i))));
        a_q = a0_q + x_q * (a1_q + x_q * (a2_q + x_q * (a3_q + x_q * (a4_q + x_q * a5_q))));
        b_q = b0_q + x_q * (b1_q + x_q * (b2_q + x_q * (b3_q + x_q * (b4_q + x_q * b5_q))));
        I(out_p, out_n) <+ -(a_i * gate_i + b_i * ddt(gate_i) + a_q * gate_q + b_q * ddt(gate_q));

        // summing node, with the output units that are on, and their drain conductance shared with the off units
        share_i = code_i * (31 - code_i) / 31;
        share_q = code_q * (31 - code_q) / 31;
        I(out_p, out_n) <+ (g_node + code_i * g_unit_i + share_i * g_share_i + code_q * g_unit_q + share_q * g_share_q)
                           * V(out_p, out_n);
        I(out_p, out_n) <+ (c_node + code_i * c_unit_i + share_i * c_share_i + code_q * c_unit_q + share_q * c_share_q)
                           * ddt(V(out_p, out_n));
        I(out_p, vss) <+ leak * V(out_p, vss);
        I(out_n, vss) <+ leak * V(out_n, vss);

        // tank, its winding current carried as the voltage of an internal node (1 V for 1 A)
        I(winding) <+ l_tank * ddt(V(winding)) + r_tank * V(winding) - V(out_p, out_n);
        I(out_p, out_n) <+ V(winding) + c_winding * ddt(V(out_p, out_n));

        // output coupling into the mixer, whose load is part of the summing node
        I(rf_out_p, vss) <+ (V(rf_out_p, vss) - 0.5 * out_ratio * V(out_p, out_n)) / r_drive;
        I(rf_out_n, vss) <+ (V(rf_out_n, vss) + 0.5 * out_ratio * V(out_p, out_n)) / r_drive;
    end
endmodule
