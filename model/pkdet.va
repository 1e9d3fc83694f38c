`include "disciplines.vams"
`include "constants.vams"

module pkdet_va(inp, inn, det, rep, ret, vss);
    inout inp, inn, det, rep, ret, vss;
    electrical inp, inn, det, rep, ret, vss;
    electrical rect, main_source, rep_source;

    // output driver, in volts across the rect load
    parameter real gain = 4.0 from (0:inf);
    parameter real offset = 0.0;
    parameter real knee = 30m from (0:inf);
    parameter real rect_idle = 0.45;

    // rect load and node
    parameter real r_rect = 2k from (0:inf);
    parameter real c_rect = 0.4p from (0:inf);
    parameter real swing_max = 1.0 from (0:inf);

    // follower stack, storage and sinks
    parameter real n_stack = 1.3 from (0:inf);
    parameter real i_spec = 1u from (0:inf);
    parameter real v_th = 0.3;
    parameter real r_stack = 1k from (0:inf);
    parameter real r_dis = 10k from (0:inf);
    parameter real c_store = 0.8p from (0:inf);
    parameter real i_sink = 4u from [0:inf);
    parameter real v_sink = 0.1 from (0:inf);

    real ut, drive, swing, load, i_main, i_rep;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog begin
        ut = $vt;

        // driver current above its idle value, exponential below the knee and linear above it
        drive = gain * knee * (softplus((V(inp, inn) - offset) / knee) - softplus(-offset / knee));

        // resistive load with a square-law diode that takes over above swing_max, and the node capacitance
        swing = V(rect, vss) - rect_idle;
        if (swing > 0)
            load = swing * (1 + swing / swing_max);
        else
            load = swing;
        I(vss, rect) <+ drive / r_rect;
        I(rect, vss) <+ load / r_rect;
        I(rect, vss) <+ c_rect * ddt(V(rect, vss));

        // follower stacks, from weak to strong inversion, behind their series resistance
        i_main = i_spec * pow(softplus((V(rect, vss) - V(main_source, vss) - v_th) / (2 * n_stack * ut)), 2);
        i_rep = i_spec * pow(softplus((rect_idle - V(rep_source, vss) - v_th) / (2 * n_stack * ut)), 2);
        I(vss, main_source) <+ i_main;
        I(vss, rep_source) <+ i_rep;
        I(main_source, det) <+ V(main_source, det) / r_stack;
        I(rep_source, rep) <+ V(rep_source, rep) / r_stack;

        // storage
        I(det, vss) <+ c_store * ddt(V(det, vss));
        I(rep, vss) <+ c_store * ddt(V(rep, vss));

        // discharge resistors to ret
        I(det, ret) <+ V(det, ret) / r_dis;
        I(rep, ret) <+ V(rep, ret) / r_dis;

        // idle sinks, which leave saturation below a few v_sink
        I(det, vss) <+ i_sink * (1 - limexp(-V(det, vss) / v_sink));
        I(rep, vss) <+ i_sink * (1 - limexp(-V(rep, vss) / v_sink));
    end
endmodule
