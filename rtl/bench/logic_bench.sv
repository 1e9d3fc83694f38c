`timescale 1ns / 1ps

// Every model chain below has a window wider than its gain steps by a hunt margin of at least 2 dB, as the
// window closure asks. Windows narrower than the gain step are not claimed here, because a level in the gap
// between one setting's upper trip and the next setting's lower release hunts whatever the controller does. That
// gap is the analog window's own failure (pending rows agc_window and hunt_margin).
//
// The chains sweep ranges wider than the measured chain gave:
//   upper trip of the 40 dB setting, -42 to -29 dBm: the hunt and hi40 benches gave -40.60 to -37.13 dBm at
//     tt, ss_cold and ff_hot on the extracted core (signoff sim signoff/ook.toml hunt and hi40, commit
//     b72675d), and hi40 gave -29.5 dBm at ss_cold on the extracted first-cut core
//     (signoff sim signoff/ook.toml hi40 --corner ss_cold, commit e5aaca8)
//   gain steps, 16.5 to 21.5 dB: agc_ac gave 18.97 to 20.78 dB a stage at the corners (signoff sim
//     signoff/ook.toml agc_ac --corner tt,ss_cold,ff_hot, commit bd3cc3b, schematic) and 16.66 dB at the
//     ff_hot_lv crossing (make crossings, commit bd3cc3b, schematic), and the hunt bench put the 20 dB
//     setting's upper trip 17.6 to 18.6 dB above the 40 dB setting's (clean-clone CI of commit bd3cc3b)
//   hunt margin, 2 to 8 dB above the larger step
//   fast mode, a time constant of 5 to 40 ns of data high: in agcstep at tt held crossed tap_hi 61 ns into
//     fast mode (commit 12de173), and the -48 to -8 dBm step settled in 11, 17 and 11 bits at tt, ss_cold and
//     ff_hot (signoff sim signoff/ook.toml agcstep, commit b72675d, extracted core)
//   fast mode landing, 0.86 to 1.22 of the one level: the hold bench gives -3.1 to -3.7 % at tt, -5.5 to
//     -9.5 % at ss_cold and +2.7 to +7.1 % at ff_hot (signoff sim signoff/ook.toml hold, commit b72675d,
//     extracted core), and gave -12.5 to -13.8 % at ss_cold and +14.0 to +21.7 % at ff_hot on bd3cc3b
//     (pending rows hold_error_*, which hold it to 4 %)
//   slow mode, a time constant of 0.5 to 5 us, about the divider's 2.0 to 3.05 us

module logic_bench;

    localparam int CLEAR_CLOCKS   = 3;
    localparam int FAST_CLOCKS    = 10;
    localparam int REARM_CLOCKS   = 2;
    localparam int BELOW_CLOCKS   = 80;
    localparam int RELEASE_CLOCKS = 10;

    localparam real CLOCK_NS = 25.0;
    localparam real BIT_NS   = 25.0;
    localparam real STEP_NS  = 5.0;
    localparam real TAP_HI   = 248.0;
    localparam real TAP_LO   = 35.5;
    localparam real TOP      = 1.4 * TAP_HI;
    localparam real ATTACK   = 1.25;
    localparam real ATTACK_NS = 10.0;
    localparam real BUDGET_BITS = 32.0;

    localparam int CHAINS = 9;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       above = 1'b0;
    logic       below = 1'b0;
    logic       data = 1'b0;
    logic [1:0] gain;
    logic       lo1;
    logic       lo2;
    logic       clr;
    logic       fast;

    // the controller keeps its own defaults, so that a changed default fails against the lengths above
    agc_ctrl dut (.*);

    // posedges at 12.5 ns plus whole periods, so they never meet the model's 5 ns steps
    always #(CLOCK_NS / 2) clk = ~clk;

    // model chains: upper trip at 40 dB (dBm), the two steps and the hunt margin (dB), fast-mode time constant
    // (ns), landing as a share of the one level, slow-mode time constant (ns), bit phase against the clock (ns)
    real chain_upper40[CHAINS]  = '{-36.0, -42.0, -29.0, -40.0, -31.0, -36.0, -33.0, -38.0, -34.0};
    real chain_step1[CHAINS]    = '{ 20.0,  18.0,  18.5,  21.5,  21.0,  20.0,  19.0,  21.0, 16.5};
    real chain_step2[CHAINS]    = '{ 20.0,  21.5,  18.0,  18.0,  21.5,  20.0,  21.0,  19.0, 17.0};
    real chain_margin[CHAINS]   = '{  2.0,   2.0,   2.0,   8.0,   8.0,   4.0,   2.0,   6.0, 3.0};
    real chain_fast[CHAINS]     = '{ 20.0,   5.0,  40.0,  40.0,   5.0,  40.0,   5.0,  20.0, 10.0};
    real chain_land[CHAINS]     = '{ 1.00,  1.04,  0.86,  1.22,  0.96,  0.96,  1.04,  1.00, 1.02};
    real chain_slow[CHAINS]     = '{2000.0, 500.0, 5000.0, 5000.0, 500.0, 500.0, 5000.0, 2000.0, 1000.0};
    real chain_phase[CHAINS]    = '{  5.0,  10.0,  15.0,  20.0,   0.0,   5.0,  15.0,  20.0, 10.0};

    // present chain
    int  chain;
    real upper40;
    real step1;
    real step2;
    real width;
    real slope;
    real land;
    real fast_gain;
    real slow_gain;
    real attack_gain;
    real tolerance;

    // stimulus and model state
    real        level_dbm = -100.0;
    logic       carrier = 1'b0;
    real        held = 0.0;
    real        det_one = 0.0;
    logic       bit_now = 1'b0;
    logic [6:0] prbs = 7'h7f;
    real        next_bit_ns = 0.0;
    logic       direct = 1'b0;

    // failure book-keeping
    int    failures = 0;
    string case_name;
    int    case_faults;
    string case_first;

    task automatic fail(input string text);
        if (case_faults == 0) begin
            case_first = text;
        end
        case_faults++;
    endtask

    function automatic real upper_edge(input int code);
        return upper40 + (code >= 1 ? step1 : 0.0) + (code >= 2 ? step2 : 0.0);
    endfunction

    function automatic real lower_edge(input int code);
        return upper_edge(code) - width;
    endfunction

    // dB of input above the 40 dB setting's lower edge sets det through a power law with a flat top
    function automatic real detector(input real level, input logic first, input logic second);
        real over;
        real step;
        over = level - (first ? step1 : 0.0) - (second ? step2 : 0.0) - (upper40 - width);
        step = TAP_LO * 10.0 ** (slope * over / 20.0);
        return step > TOP ? TOP : step;
    endfunction

    task automatic select_chain(input int index);
        chain       = index;
        upper40     = chain_upper40[index];
        step1       = chain_step1[index];
        step2       = chain_step2[index];
        width       = (step1 > step2 ? step1 : step2) + chain_margin[index];
        slope       = 20.0 * $log10(TAP_HI / TAP_LO) / width;
        land        = chain_land[index];
        fast_gain   = 1.0 - $exp(-STEP_NS / chain_fast[index]);
        slow_gain   = 1.0 - $exp(-STEP_NS / chain_slow[index]);
        attack_gain = 1.0 - $exp(-STEP_NS / ATTACK_NS);
        // a level this close to an edge may settle on either side of it, through fast mode's landing error and
        // what fast mode leaves to the slow mode
        tolerance   = 20.0 * $log10(1.02 * (land > 1.0 ? land : 1.0 / land) / (1.0 - $exp(-FAST_CLOCKS * CLOCK_NS
                      / (2.0 * chain_fast[index])))) / slope + 0.25;
    endtask

    // prbs7, x^7 + x^6 + 1
    function automatic logic [6:0] prbs_next(input logic [6:0] state);
        return {state[5:0], state[6] ^ state[5]};
    endfunction

    // chain model
    initial begin
        logic ones;
        logic data_on;
        real  target;
        forever begin
            #(STEP_NS);
            if ($realtime >= next_bit_ns) begin
                prbs = prbs_next(prbs);
                bit_now = prbs[0];
                next_bit_ns = next_bit_ns + BIT_NS;
            end
            det_one = carrier ? detector(level_dbm, lo1, lo2) : 0.0;
            ones = carrier && bit_now;
            data_on = ones && det_one > 0.5 * held;
            if (clr) begin
                held = 0.0;
            end else begin
                if (ones && det_one > ATTACK * held) begin
                    held = held + (det_one / ATTACK - held) * attack_gain;
                end
                if (data_on) begin
                    target = fast ? land * det_one : det_one;
                    held = held + (target - held) * (fast ? fast_gain : slow_gain);
                end
            end
            if (!direct) begin
                above = held > TAP_HI;
                below = held < TAP_LO;
                data = data_on;
            end
        end
    end

    // rule checker: the bench's own samples of the inputs, as the synchronisers take them, and the sequence state
    // that the rules predict for the next clock
    typedef enum logic [1:0] {
        CLEAR,
        ACQUIRE,
        TRACK
    } phase_t;

    logic       above_seen[2];
    logic       below_seen[2];
    logic       data_seen[2];
    logic       data_fall[2];
    phase_t     phase;
    int         phase_count;
    logic       release_armed;
    int         below_run;
    int         low_run;
    logic [1:0] last_gain;
    logic       last_clr;
    logic [1:0] gain_next;
    phase_t     phase_next;
    int         count_next;
    logic       armed_next;
    longint     clock_count;

    int  changes;
    int  changes_up;
    int  changes_down;
    int  releases;
    real last_change_ns;
    real first_release_ns;

    function automatic string phase_name(input phase_t value);
        case (value)
            CLEAR:   return "clear";
            ACQUIRE: return "acquire";
            default: return "track";
        endcase
    endfunction

    task automatic predict();
        logic armed;
        logic down;
        logic up;
        logic again;
        armed = phase == TRACK || (phase == ACQUIRE && phase_count >= REARM_CLOCKS);
        down  = armed && above_seen[1] && last_gain != 2'd2;
        up    = !down && last_gain != 2'd0 && below_run >= BELOW_CLOCKS;
        again = !down && !up && release_armed && !below_seen[1] && low_run >= RELEASE_CLOCKS;

        gain_next  = last_gain + (down ? 2'd1 : 2'd0) - (up ? 2'd1 : 2'd0);
        phase_next = phase;
        count_next = phase_count + 1;
        if (down || up || again) begin
            phase_next = CLEAR;
            count_next = 0;
        end else if (phase == CLEAR && phase_count == CLEAR_CLOCKS - 1) begin
            phase_next = ACQUIRE;
            count_next = 0;
        end else if (phase == ACQUIRE && phase_count == FAST_CLOCKS - 1) begin
            phase_next = TRACK;
            count_next = 0;
        end
        if (down || up || again) begin
            armed_next = 1'b0;
        end else begin
            armed_next = release_armed || (phase != CLEAR && (data_seen[1] || data_fall[1]));
        end
    endtask

    task automatic clear_history();
        above_seen    = '{1'b0, 1'b0};
        below_seen    = '{1'b0, 1'b0};
        data_seen     = '{1'b0, 1'b0};
        data_fall     = '{1'b0, 1'b0};
        phase         = CLEAR;
        phase_count   = 0;
        release_armed = 1'b0;
        below_run     = 0;
        low_run       = 0;
        last_gain     = 2'd0;
        last_clr      = 1'b1;
        predict();
    endtask

    always @(posedge clk) begin
        if (rst_n) begin
            above_seen[1] <= above_seen[0];
            above_seen[0] <= above;
            below_seen[1] <= below_seen[0];
            below_seen[0] <= below;
            data_seen[1]  <= data_seen[0];
            data_seen[0]  <= data;
        end
    end

    // outputs are read at the falling edge, half a clock after the rising edge that set them
    always @(negedge clk) begin
        phase_t phase_seen;
        logic   restart;

        if (!rst_n) begin
            if (gain !== 2'd0 || lo1 !== 1'b0 || lo2 !== 1'b0 || clr !== 1'b1 || fast !== 1'b0) begin
                fail($sformatf("outputs in reset gain %b lo %b%b clr %b fast %b", gain, lo1, lo2, clr, fast));
            end
            clear_history();
        end else begin
            // data as the controller also samples it on this edge
            data_fall[1] = data_fall[0];
            data_fall[0] = data;

            clock_count++;
            if (clr) begin
                phase_seen = CLEAR;
            end else if (fast) begin
                phase_seen = ACQUIRE;
            end else begin
                phase_seen = TRACK;
            end
            // Icarus gives $isunknown of a concatenation as 1, so the outputs are reduced instead
            if ((^{gain, lo1, lo2, clr, fast}) === 1'bx) begin
                fail($sformatf("unknown output at clock %0d", clock_count));
            end
            if (gain !== gain_next) begin
                fail($sformatf("clock %0d: gain %0d, expected %0d", clock_count, gain, gain_next));
            end
            if (clr && fast) begin
                fail($sformatf("clock %0d: clr and fast together", clock_count));
            end else if (phase_seen != phase_next) begin
                fail($sformatf("clock %0d: clr %b fast %b, expected %s", clock_count, clr, fast,
                               phase_name(phase_next)));
            end
            if (lo1 !== (gain != 2'd0) || lo2 !== (gain == 2'd2)) begin
                fail($sformatf("clock %0d: lo1 %b lo2 %b at gain %0d", clock_count, lo1, lo2, gain));
            end

            // event log
            restart = gain != last_gain || (clr && !last_clr);
            if (gain != last_gain) begin
                changes++;
                if (gain > last_gain) begin
                    changes_down++;
                end else begin
                    changes_up++;
                end
                last_change_ns = $realtime;
            end else if (clr && !last_clr) begin
                releases++;
                if (first_release_ns < 0.0) begin
                    first_release_ns = $realtime;
                end
            end

            // state after this edge; where the outputs left the prediction, they are followed, so that one
            // fault is not counted again on every later clock
            if (phase_seen == phase_next && gain == gain_next) begin
                phase_count   = count_next;
                release_armed = armed_next;
            end else begin
                phase_count   = 0;
                release_armed = restart ? 1'b0 : armed_next;
            end
            phase     = phase_seen;
            last_gain = gain;
            last_clr  = clr;
            below_run = phase == TRACK && below_seen[1] ? below_run + 1 : 0;
            low_run   = phase == TRACK && !(data_seen[1] || data_fall[1]) ? low_run + 1 : 0;
            predict();
        end
    end

    // cases
    task automatic begin_case(input string name);
        if (direct) begin
            case_name = name;
        end else begin
            case_name = $sformatf("chain c%0d, %s", chain + 1, name);
        end
        case_faults = 0;
        case_first  = "";
    endtask

    task automatic end_case();
        if (case_faults > 0) begin
            failures++;
            $display("fail: %s: %s (%0d faults in the case)", case_name, case_first, case_faults);
        end
    endtask

    task automatic mark();
        changes          = 0;
        changes_up       = 0;
        changes_down     = 0;
        releases         = 0;
        last_change_ns   = -1.0;
        first_release_ns = -1.0;
    endtask

    // reset with the carrier already at its level, released between clock edges
    task automatic start(input real level, input logic on);
        rst_n = 1'b0;
        level_dbm = level;
        carrier = on;
        held = 0.0;
        prbs = 7'h7f;
        @(negedge clk);
        @(negedge clk);
        next_bit_ns = $realtime + chain_phase[chain] - CLOCK_NS / 2 + BIT_NS;
        #(CLOCK_NS / 4) rst_n = 1'b1;
        mark();
    endtask

    task automatic wait_ns(input real time_ns);
        #(time_ns);
    endtask

    // the code that a steady level must end at, within the tolerance of fast mode's landing
    function automatic logic code_fits(input real level, input int code);
        logic fits;
        fits = 1'b1;
        if (code < 2 && level > upper_edge(code) + tolerance) begin
            fits = 1'b0;
        end
        if (code > 0 && level < upper_edge(code - 1) - tolerance) begin
            fits = 1'b0;
        end
        return fits;
    endfunction

    // middle of the levels that only one code can hold
    function automatic real middle(input int code);
        real lowest;
        real highest;
        lowest  = code == 0 ? -50.0 : upper_edge(code - 1) + tolerance + 0.5;
        highest = code == 2 ? -6.0 : lower_edge(code + 1) - tolerance - 0.5;
        return (lowest + highest) / 2.0;
    endfunction

    task automatic expect_code(input int code, input string when);
        if (gain !== 2'(code)) begin
            fail($sformatf("code %0d %s, expected %0d", gain, when, code));
        end
    endtask

    // from reset at every 0.5 dB
    task automatic sweep_levels();
        real level;
        for (int step = 0; step <= 88; step++) begin
            level = -50.0 + 0.5 * step;
            begin_case($sformatf("reset at %.1f dBm", level));
            start(level, 1'b1);
            wait_ns(5000.0);
            if (!code_fits(level, gain)) begin
                fail($sformatf("final code %0d (edges %.2f and %.2f dBm)", gain, upper_edge(0), upper_edge(1)));
            end
            if (changes_up != 0 || changes_down != int'(gain)) begin
                fail($sformatf("%0d steps down and %0d up to code %0d", changes_down, changes_up, gain));
            end
            end_case();
        end
    endtask

    // two steps down within 32 bits
    task automatic strong_step();
        real start_ns;
        real bits;
        begin_case("-48 to -8 dBm step");
        start(-48.0, 1'b1);
        wait_ns(3000.0);
        expect_code(0, "at -48 dBm");
        wait (next_bit_ns > $realtime + 1.0);
        #(next_bit_ns - $realtime);
        level_dbm = -8.0;
        start_ns = $realtime;
        mark();
        wait_ns(5000.0);
        expect_code(2, "after the step");
        if (changes_down != 2 || changes_up != 0) begin
            fail($sformatf("%0d steps down and %0d up", changes_down, changes_up));
        end
        bits = (last_change_ns - start_ns) / BIT_NS;
        if (bits > BUDGET_BITS) begin
            fail($sformatf("code final after %.1f bits", bits));
        end
        $display("chain c%0d: -48 to -8 dBm, code final after %.1f bits", chain + 1, bits);
        end_case();
    endtask

    // level steps between the middles of every pair of settings
    task automatic setting_steps();
        int distance;
        for (int from = 0; from < 3; from++) begin
            for (int to = 0; to < 3; to++) begin
                if (from != to) begin
                    begin_case($sformatf("step from %.1f to %.1f dBm", middle(from), middle(to)));
                    start(middle(from), 1'b1);
                    wait_ns(4000.0);
                    expect_code(from, "before the step");
                    level_dbm = middle(to);
                    mark();
                    wait_ns(8000.0);
                    expect_code(to, "after the step");
                    distance = to > from ? to - from : from - to;
                    if ((to > from ? changes_down : changes_up) != distance || changes != distance) begin
                        fail($sformatf("%0d steps down and %0d up", changes_down, changes_up));
                    end
                    end_case();
                end
            end
        end
    endtask

    // drop from near the top to near the bottom of a setting: one release and no gain change
    task automatic drops();
        real top;
        real bottom;
        real drop_ns;
        for (int code = 0; code < 3; code++) begin
            top    = code == 2 ? -6.0 : upper_edge(code) - tolerance - 0.5;
            bottom = code == 0 ? -50.0 : lower_edge(code) + tolerance + 0.5;
            begin_case($sformatf("drop from %.1f to %.1f dBm", top, bottom));
            start(middle(code), 1'b1);
            wait_ns(4000.0);
            level_dbm = top;
            wait_ns(3000.0);
            expect_code(code, "before the drop");
            level_dbm = bottom;
            drop_ns = $realtime;
            mark();
            wait_ns(6000.0);
            expect_code(code, "after the drop");
            if (changes != 0) begin
                fail($sformatf("%0d gain changes", changes));
            end
            // held then lies above twice det's one level, so data stops at once
            if ((top - bottom) * slope > 7.0) begin
                if (releases != 1) begin
                    fail($sformatf("%0d releases", releases));
                end else if (first_release_ns - drop_ns > (RELEASE_CLOCKS + 4) * CLOCK_NS) begin
                    fail($sformatf("release %.0f ns after the drop", first_release_ns - drop_ns));
                end
            end
            end_case();
        end
    endtask

    // 10 us at each edge, and 0.25 dB either side of it, after settling in the middle of the setting
    task automatic edge_holds();
        real edge_dbm;
        real level;
        int  outward;
        for (int code = 0; code < 3; code++) begin
            for (int upper = 0; upper < 2; upper++) begin
                if ((upper == 1 && code < 2) || (upper == 0 && code > 0)) begin
                    edge_dbm = upper == 1 ? upper_edge(code) : lower_edge(code);
                    outward  = upper == 1 ? code + 1 : code - 1;
                    for (int side = -1; side <= 1; side++) begin
                        level = edge_dbm + (upper == 1 ? 0.25 : -0.25) * side;
                        begin_case($sformatf("code %0d held at %.2f dBm, %s edge %.2f dBm", code, level,
                                             upper == 1 ? "upper" : "lower", edge_dbm));
                        start(middle(code), 1'b1);
                        wait_ns(4000.0);
                        expect_code(code, "before the edge");
                        level_dbm = level;
                        mark();
                        wait_ns(10000.0);
                        if (changes > 1 || (changes == 1 && gain !== 2'(outward))) begin
                            fail($sformatf("%0d gain changes, code %0d at the end", changes, gain));
                        end
                        end_case();
                    end
                end
            end
        end
    endtask

    // silence: one release, which presets held under the lower tap, so the gain steps up to 40 dB; the carrier's
    // return then steps it back down
    task automatic silences();
        real top;
        for (int code = 0; code < 3; code++) begin
            begin_case($sformatf("silence at code %0d", code));
            start(middle(code), 1'b1);
            wait_ns(4000.0);
            expect_code(code, "before the silence");
            carrier = 1'b0;
            mark();
            wait_ns(1000.0 + 1.5 * code * BELOW_CLOCKS * CLOCK_NS);
            expect_code(0, "in silence");
            if (releases != 1 || changes_down != 0) begin
                fail($sformatf("%0d releases and %0d steps down in silence", releases, changes_down));
            end
            carrier = 1'b1;
            mark();
            wait_ns(4000.0);
            expect_code(code, "after the silence");
            if (changes_up != 0) begin
                fail($sformatf("%0d steps up after the silence", changes_up));
            end
            end_case();
        end

        // a drop under the lower tap, then silence once below is asserted: the release stays off. The drop ends
        // the tolerance and 0.5 dB under the lower release, as the drops above end over it, so that a landing
        // high by the tolerance still puts held under the lower tap
        for (int code = 1; code < 3; code++) begin
            top = code == 2 ? -6.0 : upper_edge(code) - tolerance - 0.5;
            begin_case($sformatf("silence under the lower tap at code %0d", code));
            start(middle(code), 1'b1);
            wait_ns(4000.0);
            level_dbm = top;
            wait_ns(3000.0);
            level_dbm = lower_edge(code) - tolerance - 0.5;
            wait_ns(1000.0);
            expect_code(code, "under the lower tap");
            if (!below) begin
                fail("below not asserted under the lower tap");
            end
            carrier = 1'b0;
            mark();
            wait_ns(1000.0 + 1.5 * code * BELOW_CLOCKS * CLOCK_NS);
            if (releases != 0 || changes_down != 0 || gain !== 2'd0) begin
                fail($sformatf("%0d releases, %0d steps down, code %0d", releases, changes_down, gain));
            end
            end_case();
        end
    endtask

    // inputs driven straight, changed a quarter clock after falling edges, to reach the rules' boundaries: runs
    // of low data and of below one clock either side of their lengths, and above held on through clr and the
    // re-arm. The quarter clock keeps each change clear of both edges on which data is sampled.
    task automatic hold_inputs(input logic high, input logic low, input logic ones, input int clocks);
        #(CLOCK_NS / 4.0);
        above = high;
        below = low;
        data  = ones;
        repeat (clocks) @(negedge clk);
    endtask

    // two ones of 20 ns, each between two rising edges, after a run of four zeros and before one of three; a
    // controller that samples data on rising edges alone misses them and reads the nine clocks, with the quarter
    // clock of the next change, as the 10-clock silence of the release
    task automatic short_ones();
        direct = 1'b1;
        begin_case("ones shorter than a clock between rising edges");
        hold_inputs(1'b0, 1'b0, 1'b1, 1);
        start(-30.0, 1'b1);
        hold_inputs(1'b0, 1'b0, 1'b1, 40);
        mark();
        for (int repeat_count = 0; repeat_count < 4; repeat_count++) begin
            hold_inputs(1'b0, 1'b0, 1'b0, 4);
            repeat (2) begin
                @(posedge clk);
                #2.0 data = 1'b1;
                #20.0 data = 1'b0;
                @(negedge clk);
            end
            hold_inputs(1'b0, 1'b0, 1'b0, 3);
            hold_inputs(1'b0, 1'b0, 1'b1, 1);
        end
        if (releases != 0) begin
            fail($sformatf("%0d releases", releases));
        end
        direct = 1'b0;
        end_case();
    endtask

    task automatic boundaries();
        direct = 1'b1;
        begin_case("inputs at the rules' boundaries");
        hold_inputs(1'b0, 1'b0, 1'b1, 1);
        start(-30.0, 1'b1);
        mark();
        hold_inputs(1'b0, 1'b0, 1'b1, 20);
        for (int run = RELEASE_CLOCKS - 2; run <= RELEASE_CLOCKS + 1; run++) begin
            hold_inputs(1'b0, 1'b0, 1'b0, run);
            hold_inputs(1'b0, 1'b0, 1'b1, 20);
        end
        for (int run = 1; run <= CLEAR_CLOCKS + REARM_CLOCKS + 4; run++) begin
            hold_inputs(1'b1, 1'b0, 1'b1, run);
            hold_inputs(1'b0, 1'b0, 1'b1, 20);
            if (gain == 2'd2) begin
                hold_inputs(1'b0, 1'b1, 1'b1, BELOW_CLOCKS + 20);
                hold_inputs(1'b0, 1'b0, 1'b1, 20);
            end
        end
        hold_inputs(1'b1, 1'b0, 1'b1, 2);
        hold_inputs(1'b0, 1'b0, 1'b1, 20);
        for (int run = BELOW_CLOCKS - 1; run <= BELOW_CLOCKS + 1; run++) begin
            hold_inputs(1'b0, 1'b1, 1'b1, run);
            hold_inputs(1'b0, 1'b0, 1'b1, 20);
        end
        hold_inputs(1'b0, 1'b1, 1'b0, BELOW_CLOCKS + RELEASE_CLOCKS + 20);
        hold_inputs(1'b1, 1'b0, 1'b1, 40);
        hold_inputs(1'b1, 1'b1, 1'b0, BELOW_CLOCKS + 20);

        // data high only while clr is asserted must not arm the release
        hold_inputs(1'b0, 1'b0, 1'b1, 20);
        hold_inputs(1'b0, 1'b0, 1'b0, 1);
        for (int wait_clocks = 0; wait_clocks < 2 * RELEASE_CLOCKS && !clr; wait_clocks++) begin
            @(negedge clk);
        end
        hold_inputs(1'b0, 1'b0, 1'b1, 1);
        hold_inputs(1'b0, 1'b0, 1'b0, CLEAR_CLOCKS + FAST_CLOCKS + 2 * RELEASE_CLOCKS);
        if (changes_up < 3 || changes_down < 3 || releases < 3) begin
            fail($sformatf("only %0d steps down, %0d up and %0d releases", changes_down, changes_up, releases));
        end
        direct = 1'b0;
        end_case();
    endtask

    initial begin
        clear_history();
        mark();
        for (int index = 0; index < CHAINS; index++) begin
            select_chain(index);
            sweep_levels();
            strong_step();
            setting_steps();
            drops();
            edge_holds();
            silences();
        end
        boundaries();
        short_ones();
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
