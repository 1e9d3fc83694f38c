`timescale 1ns / 1ps

module agc_ctrl #(
    parameter int CLEAR_CLOCKS   = 3,
    parameter int FAST_CLOCKS    = 10,
    parameter int REARM_CLOCKS   = 2,
    parameter int BELOW_CLOCKS   = 80,
    parameter int RELEASE_CLOCKS = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       above,
    input  logic       below,
    input  logic       data,
    output logic [1:0] gain,
    output logic       lo1,
    output logic       lo2,
    output logic       clr,
    output logic       fast
);

    typedef enum logic [1:0] {
        CLEAR,
        ACQUIRE,
        TRACK
    } phase_t;

    logic [1:0] above_sync;
    logic [1:0] below_sync;
    logic [1:0] data_sync;
    logic [1:0] data_sync_fall;
    logic       data_seen;
    phase_t     phase;
    phase_t     phase_next;
    logic [3:0] phase_count;
    logic [3:0] count_next;
    logic [1:0] gain_next;
    logic [6:0] below_count;
    logic [3:0] low_count;
    logic       release_armed;
    logic       armed;
    logic       step_down;
    logic       step_up;
    logic       reacquire;

    // two-flop synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            above_sync <= 2'b00;
            below_sync <= 2'b00;
            data_sync  <= 2'b00;
        end else begin
            above_sync <= {above_sync[0], above};
            below_sync <= {below_sync[0], below};
            data_sync  <= {data_sync[0], data};
        end
    end

    // data is sampled on both clock edges, because a lone one whose slicer output is a little shorter than the
    // bit can fall between two rising edges, and two such misses make a line-code run of zeros look like the
    // 10-clock silence of the release
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_sync_fall <= 2'b00;
        end else begin
            data_sync_fall <= {data_sync_fall[0], data};
        end
    end
    assign data_seen = data_sync[1] || data_sync_fall[1];

    // above is ignored during clr and for the first clocks of acquisition
    assign armed     = phase == TRACK || (phase == ACQUIRE && phase_count >= 4'(REARM_CLOCKS));
    assign step_down = armed && above_sync[1] && gain != 2'd2;
    assign step_up   = !step_down && phase == TRACK && below_sync[1]
                       && below_count == 7'(BELOW_CLOCKS - 1) && gain != 2'd0;

    // data low for longer than any run of zeros of the line code means held sits above the one level, so
    // the hold is cleared and acquired again at the same gain; one release per return of data, so that
    // silence cannot restart the sequence. While below is asserted held already lies under the lower tap,
    // so the release stays off and below can persist to its step up
    assign reacquire = !step_down && !step_up && phase == TRACK && release_armed && !below_sync[1]
                       && !data_seen && low_count == 4'(RELEASE_CLOCKS - 1);

    // every gain change and every release restarts the clear and acquisition sequence
    always_comb begin
        gain_next  = gain;
        phase_next = phase;
        count_next = phase_count + 4'd1;
        if (step_down || step_up) begin
            gain_next  = step_down ? gain + 2'd1 : gain - 2'd1;
            phase_next = CLEAR;
            count_next = '0;
        end else if (reacquire) begin
            phase_next = CLEAR;
            count_next = '0;
        end else if (phase == CLEAR && phase_count == 4'(CLEAR_CLOCKS - 1)) begin
            phase_next = ACQUIRE;
            count_next = '0;
        end else if (phase == ACQUIRE && phase_count == 4'(FAST_CLOCKS - 1)) begin
            phase_next = TRACK;
            count_next = '0;
        end else if (phase == TRACK) begin
            count_next = '0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain        <= 2'd0;
            phase       <= CLEAR;
            phase_count <= '0;
            lo1         <= 1'b0;
            lo2         <= 1'b0;
            clr         <= 1'b1;
            fast        <= 1'b0;
        end else begin
            gain        <= gain_next;
            phase       <= phase_next;
            phase_count <= count_next;
            lo1         <= gain_next != 2'd0;
            lo2         <= gain_next == 2'd2;
            clr         <= phase_next == CLEAR;
            fast        <= phase_next == ACQUIRE;
        end
    end

    // below must persist through BELOW_CLOCKS clocks of tracking
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            below_count <= '0;
        end else if (phase != TRACK || !below_sync[1] || step_up) begin
            below_count <= '0;
        end else if (below_count != 7'(BELOW_CLOCKS - 1)) begin
            below_count <= below_count + 7'd1;
        end
    end

    // length of the present run of low data in tracking, and the release that data being high re-arms
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low_count     <= '0;
            release_armed <= 1'b0;
        end else begin
            if (phase != TRACK || data_seen || reacquire) begin
                low_count <= '0;
            end else if (low_count != 4'(RELEASE_CLOCKS - 1)) begin
                low_count <= low_count + 4'd1;
            end
            if (reacquire || step_down || step_up) begin
                release_armed <= 1'b0;
            end else if (phase != CLEAR && data_seen) begin
                release_armed <= 1'b1;
            end
        end
    end

endmodule
