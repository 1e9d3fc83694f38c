`timescale 1ns / 1ps

module logic_reset;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       above;
    logic       below;
    logic       data;
    logic [1:0] gain;
    logic       lo1;
    logic       lo2;
    logic       clr;
    logic       fast;

    int unknown_outputs = 0;
    int checks = 0;
    int missed = 0;

    agc_ctrl dut (.*);

    always #12.5 clk = ~clk;

    // every output bit that is x or z counts once at each check
    task automatic check(input string when);
        logic [5:0] outputs;
        int         unknown;
        outputs = {gain, lo1, lo2, clr, fast};
        unknown = 0;
        for (int i = 0; i < 6; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown++;
            end
        end
        checks++;
        if (unknown > 0) begin
            unknown_outputs += unknown;
            $display("unknown: %0d outputs at %s (gain %b lo1 %b lo2 %b clr %b fast %b)", unknown, when, gain, lo1,
                     lo2, clr, fast);
        end
    endtask

    task automatic clocks(input int count, input string when);
        repeat (count) begin
            @(negedge clk);
            check(when);
        end
    endtask

    // sequence events seen on the outputs, so that a phase that was never reached fails the test
    logic       seen_clear = 1'b0;
    logic       seen_acquire = 1'b0;
    logic       seen_track = 1'b0;
    logic       seen_down = 1'b0;
    logic       seen_up = 1'b0;
    logic       seen_release = 1'b0;
    logic [1:0] last_gain = 2'd0;
    logic       last_clr = 1'b1;

    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            seen_clear   |= clr === 1'b1;
            seen_acquire |= fast === 1'b1;
            seen_track   |= clr === 1'b0 && fast === 1'b0;
            seen_down    |= gain > last_gain;
            seen_up      |= gain < last_gain;
            seen_release |= gain == last_gain && clr === 1'b1 && last_clr === 1'b0;
            last_gain = gain;
            last_clr  = clr;
        end
    end

    task automatic reached(input logic condition, input string phase);
        if (condition !== 1'b1) begin
            missed++;
            $display("error: %s not reached", phase);
        end
    endtask

    // inputs are left unknown through reset, so that only the reset sets the outputs
    initial begin
        above = 1'bx;
        below = 1'bx;
        data  = 1'bx;
        #2 rst_n = 1'b0;
        #1 check("reset asserted");
        clocks(4, "reset with unknown inputs");
        reached(clr === 1'b1 && gain === 2'd0 && lo1 === 1'b0 && lo2 === 1'b0 && fast === 1'b0, "reset state");

        // clear, acquire and track
        above = 1'b0;
        below = 1'b0;
        data  = 1'b1;
        @(negedge clk);
        rst_n = 1'b1;
        check("reset released");
        clocks(3, "clear");
        clocks(10, "acquire");
        clocks(5, "track");

        // step down
        above = 1'b1;
        clocks(3, "step down");
        above = 1'b0;
        clocks(20, "after the step down");

        // release after low data
        data = 1'b0;
        clocks(16, "low data");
        data = 1'b1;
        clocks(20, "after the release");

        // step up after below persists
        below = 1'b1;
        clocks(84, "below");
        below = 1'b0;
        clocks(20, "after the step up");

        // reset in the middle of tracking at a lower gain
        above = 1'b1;
        clocks(30, "two steps down");
        above = 1'b0;
        clocks(20, "track at code 2");
        reached(gain !== 2'd0 && clr === 1'b0 && fast === 1'b0, "tracking at a lower gain");
        #3 rst_n = 1'b0;
        #1 check("reset asserted in tracking");
        reached(gain === 2'd0 && clr === 1'b1 && lo1 === 1'b0 && lo2 === 1'b0 && fast === 1'b0,
                "reset from tracking");
        clocks(3, "reset from tracking");
        @(negedge clk);
        rst_n = 1'b1;
        clocks(20, "after the second reset");

        reached(seen_clear, "clear");
        reached(seen_acquire, "acquire");
        reached(seen_track, "track");
        reached(seen_down, "step down");
        reached(seen_up, "step up");
        reached(seen_release, "release");
        $display("%0d checks of the outputs", checks);
        if (missed > 0) begin
            $fatal(1, "%0d phases not reached", missed);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
