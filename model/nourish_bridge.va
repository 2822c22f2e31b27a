// Nourish-Bridge rectifier, behavioural model for OpenVAF
`include "constants.vams"
`include "disciplines.vams"

module nourish_bridge(rf_p, rf_n, vout, force_cross, force_boot, flag, vss);
    inout rf_p, rf_n, vout, vss;
    input force_cross, force_boot;
    output flag;
    electrical rf_p, rf_n, vout, force_cross, force_boot, flag, vss;
    electrical vx, sense, decision;

    // bridge PMOS M1 M2 and NMOS M3 M4
    parameter real beta_p = 0.4 from (0:inf);
    parameter real vt_p = 0.45;
    parameter real n_p = 1.8 from [1:10];
    parameter real beta_n = 2.7 from (0:inf);
    parameter real vt_n = 0.55;
    parameter real n_n = 1.3 from [1:10];

    // M5 as a switch, gate at ground
    parameter real beta_s = 0.3 from (0:inf);
    parameter real vt_s = 0.45;
    parameter real n_s = 2 from [1:10];

    // M5 as a bootstrapped diode, threshold vth_b + vth_b_slope (vout - 1 V), and a leak
    // conductance g_off vout that grows with vout as I6 does
    parameter real beta_b = 0.3 from (0:inf);
    parameter real vth_b = 0.22;
    parameter real vth_b_slope = 0;
    parameter real n_b = 1.7 from [1:10];
    parameter real g_off = 0 from [0:inf);

    // capacitance of each coil pin and of vx, with every device of the power path off
    parameter real c_in = 13p from [0:inf);
    parameter real c_vx = 6p from [0:inf);

    // detector and mode control
    parameter real vt_up = 0.7 from (0:inf);
    parameter real vt_down = 0.56 from (0:inf);
    parameter real width = 5m from (0:inf);
    parameter real tau_filter = 0.3u from (0:inf);
    parameter real tau = 30n from (0:inf);

    // supply current drawn from vout in each mode
    parameter real g_cross = 4u from [0:inf);
    parameter real g_boot = 9u from [0:inf);

    // test pins and flag
    parameter real r_pin = 300k from (0:inf);
    parameter real pin_width = 20m from (0:inf);
    parameter real r_flag = 1k from (0:inf);

    real v_p, v_n, v_x, v_out;
    real threshold, select_cross, select_boot, mode;
    real i_cross, i_boot;

    // smooth max(v, 0), with the subthreshold tail of slope factor n
    analog function real overdrive;
        input v, n;
        real v, n, scale, x;
        begin
            scale = 2 * n * $vt;
            x = v / scale;
            if (x > 40)
                overdrive = v;
            else if (x < -40)
                overdrive = scale * exp(x);
            else
                overdrive = scale * ln(1 + exp(x));
        end
    endfunction

    // equation 5 over the whole channel: for small drive_a - drive_b it is a conductance
    // beta (drive - vt), and it saturates once the weaker side is below threshold
    analog function real channel;
        input beta, vt, n, drive_a, drive_b;
        real beta, vt, n, drive_a, drive_b;
        begin
            channel = 0.5 * beta * (pow(overdrive(drive_a - vt, n), 2) - pow(overdrive(drive_b - vt, n), 2));
        end
    endfunction

    // current from terminal a to terminal b
    analog function real p_channel;
        input beta, vt, n, v_a, v_b, v_g;
        real beta, vt, n, v_a, v_b, v_g;
        begin
            p_channel = channel(beta, vt, n, v_a - v_g, v_b - v_g);
        end
    endfunction

    analog function real n_channel;
        input beta, vt, n, v_a, v_b, v_g;
        real beta, vt, n, v_a, v_b, v_g;
        begin
            n_channel = channel(beta, vt, n, v_g - v_b, v_g - v_a);
        end
    endfunction

    analog function real logistic;
        input x;
        real x;
        begin
            if (x > 40)
                logistic = 1;
            else if (x < -40)
                logistic = 0;
            else
                logistic = 1 / (1 + exp(-x));
        end
    endfunction

    analog begin
        v_p = V(rf_p, vss);
        v_n = V(rf_n, vss);
        v_x = V(vx, vss);
        v_out = V(vout, vss);

        // bridge, each gate on the other coil pin
        I(rf_p, vx) <+ p_channel(beta_p, vt_p, n_p, v_p, v_x, v_n);
        I(rf_n, vx) <+ p_channel(beta_p, vt_p, n_p, v_n, v_x, v_p);
        I(rf_p, vss) <+ n_channel(beta_n, vt_n, n_n, v_p, 0, v_n);
        I(rf_n, vss) <+ n_channel(beta_n, vt_n, n_n, v_n, 0, v_p);

        // Decision with hysteresis on vout through the gate filter of the detector. The threshold
        // falls from vt_up to vt_down as the decision is taken, and tau stands for the delays of
        // the mode control.
        I(sense, vss) <+ V(sense, vss) - v_out;
        I(sense, vss) <+ ddt(tau_filter * V(sense, vss));
        threshold = vt_up - (vt_up - vt_down) * V(decision, vss);
        I(decision, vss) <+ V(decision, vss) - logistic((V(sense, vss) - threshold) / width);
        I(decision, vss) <+ ddt(tau * V(decision, vss));

        // test pins, force_boot winning
        select_cross = logistic((V(force_cross, vss) - 0.5 * v_out) / pin_width);
        select_boot = logistic((V(force_boot, vss) - 0.5 * v_out) / pin_width);
        mode = select_boot + (1 - select_boot) * (1 - select_cross) * V(decision, vss);
        I(force_cross, vss) <+ V(force_cross, vss) / r_pin;
        I(force_boot, vss) <+ V(force_boot, vss) / r_pin;

        // M5: a switch (equation 6) or a diode of threshold V_TH (equation 7), blended by the mode
        i_cross = p_channel(beta_s, vt_s, n_s, v_x, v_out, 0);
        i_boot = channel(beta_b, vth_b + vth_b_slope * (v_out - 1), n_b, v_x - v_out, 0) + g_off * v_out * (v_x - v_out);
        I(vx, vout) <+ (1 - mode) * i_cross + mode * i_boot;
        I(vx, vss) <+ ddt(c_vx * v_x);
        I(rf_p, vss) <+ ddt(c_in * v_p);
        I(rf_n, vss) <+ ddt(c_in * v_n);

        // detector, mode control, bias of M6 and body-bias cells
        I(vout, vss) <+ v_out * (g_cross + (g_boot - g_cross) * mode);

        // flag, the buffered decision whatever the pins select
        I(flag, vss) <+ (V(flag, vss) - v_out * V(decision, vss)) / r_flag;
    end
endmodule
