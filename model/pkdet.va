`include "disciplines.vams"
`include "constants.vams"

module pkdet_va(inp, inn, det, rep, ret, vss);
    inout inp, inn, det, rep, ret, vss;
    electrical inp, inn, det, rep, ret, vss;

    // rectifier law
    parameter real gain = 4.0 from (0:inf);
    parameter real swing_max = 1.0 from (0:inf);
    parameter real offset = 0.0;
    parameter real knee = 1m from (0:inf);
    parameter real rect_idle = 0.45;

    // follower stack, storage and sinks
    parameter real m = 3.0 from (0:inf);
    parameter real i_ref = 10u from (0:inf);
    parameter real v_ref = 0.4;
    parameter real r_dis = 10k from (0:inf);
    parameter real c_store = 0.8p from (0:inf);
    parameter real i_sink = 4u from [0:inf);
    parameter real v_sink = 0.1 from (0:inf);

    real ut, drive, rect, i_main, i_rep;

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

        // half-wave transconductance with a soft turn-on, into a load that turns square-law above swing_max
        drive = gain * knee * (softplus((V(inp, inn) - offset) / knee) - softplus(-offset / knee));
        if (drive > 0)
            rect = rect_idle + drive / sqrt(1 + drive / swing_max);
        else
            rect = rect_idle + drive;

        // follower stacks, exponential with slope m * ut
        i_main = i_ref * limexp((rect - V(det, vss) - v_ref) / (m * ut));
        i_rep = i_ref * limexp((rect_idle - V(rep, vss) - v_ref) / (m * ut));
        I(vss, det) <+ i_main;
        I(vss, rep) <+ i_rep;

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
