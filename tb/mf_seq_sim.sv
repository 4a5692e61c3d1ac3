// Sequencer testbench with the flip latches modelled around it and a reference phase sequence

`timescale 1ps / 1ps

// Flip latch of one side, as in mf_rect
module mf_seq_sim_latch #(
    parameter longint BLANK = 340_000
) (
    input  logic conducting,
    input  logic enable,
    input  logic clear,
    output logic request
);

    logic blank_passed = 1'b0;
    logic armed;

    always @(posedge conducting) begin : blank
        #(BLANK) blank_passed = 1'b1;
    end

    always @(negedge conducting) begin
        disable blank;
        blank_passed = 1'b0;
    end

    always @*
        if (clear || !enable)
            armed = 1'b0;
        else if (blank_passed)
            armed = 1'b1;

    always @*
        if (clear)
            request = 1'b0;
        else if (armed && !conducting && enable)
            request = 1'b1;

endmodule


module mf_seq_sim;

    localparam longint PERIOD = 25_000;
    localparam longint FIRST_EDGE = 12_500;
    localparam longint BLANK = 340_000;
    // A request this close to a rising edge can meet the clock gate's capture window, so one more
    // unit before the start is allowed there (a runt first edge only delays the start flop).
    localparam longint CAPTURE_WINDOW = 100;
    localparam int NEAR_EDGE_PS = 5;
    localparam int RANDOM_TRIPS = 400;
    localparam int MIN_FLIPS_EACH = 40;
    localparam int MIN_NEAR_EDGE = 40;
    localparam longint TIME_LIMIT = 4_000_000_000;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        speed = 1'b1;
    logic        flip_en = 1'b1;
    logic        conducting_a = 1'b0;
    logic        conducting_b = 1'b0;
    logic        req_a;
    logic        req_b;
    logic [10:0] ctrl;
    logic        done;

    mf_seq dut (.*);

    mf_seq_sim_latch #(.BLANK(BLANK)) latch_a (
        .conducting(conducting_a), .enable(rst_n && flip_en), .clear(done || !rst_n), .request(req_a)
    );
    mf_seq_sim_latch #(.BLANK(BLANK)) latch_b (
        .conducting(conducting_b), .enable(rst_n && flip_en), .clear(done || !rst_n), .request(req_b)
    );

    initial begin
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $time / 1000.0, what);
    endtask

    // Clock edges

    function automatic longint edge_at_or_after(input longint moment);
        if (moment <= FIRST_EDGE)
            return FIRST_EDGE;
        return FIRST_EDGE + ((moment - FIRST_EDGE + PERIOD - 1) / PERIOD) * PERIOD;
    endfunction

    function automatic bit on_rising_edge(input longint moment);
        return moment >= FIRST_EDGE && (moment - FIRST_EDGE) % PERIOD == 0;
    endfunction

    // Reference phase table

    `define LINE(k) (11'b1 << (k))

    // Lines closed in each phase of an A-flip
    function automatic logic [10:0] a_flip_lines(input int phase);
        case (phase)
            1: return `LINE(1) | `LINE(2) | `LINE(9) | `LINE(10);
            2: return `LINE(1) | `LINE(2) | `LINE(4) | `LINE(6) | `LINE(8) | `LINE(9);
            3: return `LINE(1) | `LINE(2) | `LINE(4) | `LINE(6) | `LINE(7);
            4: return `LINE(0) | `LINE(1) | `LINE(6) | `LINE(7);
            5: return `LINE(0) | `LINE(3) | `LINE(5) | `LINE(6) | `LINE(7);
            6: return `LINE(0) | `LINE(3) | `LINE(5) | `LINE(6) | `LINE(8) | `LINE(9);
            7: return `LINE(0) | `LINE(3) | `LINE(9) | `LINE(10);
            default: return '0;
        endcase
    endfunction

    // A B-flip swaps the terminal pairs (L0, L1), (L2, L3) and (L4, L5).
    function automatic logic [10:0] closed_lines(input int phase, input bit flip_b);
        logic [10:0] lines;
        lines = a_flip_lines(phase);
        closed_lines = lines;
        if (flip_b)
            for (int low = 0; low < 6; low += 2) begin
                closed_lines[low] = lines[low + 1];
                closed_lines[low + 1] = lines[low];
            end
    endfunction

    // In the gap after a phase only the lines closed on both sides of it stay closed.
    function automatic logic [10:0] gap_lines(input int phase, input bit flip_b);
        return closed_lines(phase, flip_b) & closed_lines(phase + 1, flip_b);
    endfunction

    // Reference model

    typedef enum {QUIET, WAITING, RUNNING, DONE_UNIT, CLOSING} expect_t;

    expect_t     expecting = QUIET;
    bit          checking = 1'b0;
    bit          flip_b;
    bit          fast;
    int          phase;
    int          unit;
    int          on_units;
    longint      earliest_start;
    longint      latest_start;
    logic        speed_at_edge;
    int          gated_edges = 0;
    int          gated_edges_before = 0;
    int          flips [2][2];

    function automatic string flip_name();
        return $sformatf("%s-flip, %s", flip_b ? "B" : "A", fast ? "fast" : "slow");
    endfunction

    task automatic expect_outputs(input logic [10:0] want, input logic want_done, input string when);
        if (ctrl !== want || done !== want_done)
            fail($sformatf("%s: ctrl %b done %b, want ctrl %b done %b", when, ctrl, done, want, want_done));
    endtask

    task automatic request_seen();
        longint first_edge;
        if (expecting != QUIET) begin
            fail($sformatf("request while the sequencer is busy (req_a %b, req_b %b)", req_a, req_b));
            return;
        end
        flip_b = req_b;
        first_edge = edge_at_or_after($time - CAPTURE_WINDOW);
        earliest_start = first_edge + PERIOD;
        latest_start = earliest_start;
        if (first_edge <= $time + CAPTURE_WINDOW)
            latest_start += PERIOD;
        expecting = WAITING;
    endtask

    // Reset in mid-flip. The sequencer's flops reset asynchronously, so RSTN low opens every line
    // at once and the flip under way is dropped. Once the sequencer's reset is RSTN delayed past
    // the longest flip (the architecture, section Modes), this is the expectation to change: a flip
    // under way then runs on to done.
    task automatic rstn_fell();
        expecting = QUIET;
        gated_edges_before = gated_edges;
        #1;
        expect_outputs('0, 1'b0, "1 ps after RSTN fell");
    endtask

    // One check a unit, half a period after its rising edge
    task automatic sample();
        longint edge_time;
        edge_time = $time - PERIOD / 2;
        case (expecting)
            QUIET: begin
                expect_outputs('0, 1'b0, "idle");
                if (gated_edges != gated_edges_before)
                    fail("gated clock edge while idle");
            end

            WAITING:
                if (edge_time >= earliest_start && done === 1'b0 && ctrl === closed_lines(1, flip_b)) begin
                    fast = speed_at_edge;
                    on_units = fast ? 4 : 6;
                    if (edge_time > latest_start)
                        fail($sformatf("%s started %0d units late", flip_name(),
                                       (edge_time - latest_start) / PERIOD));
                    phase = 1;
                    unit = 1;
                    expecting = RUNNING;
                end else begin
                    expect_outputs('0, 1'b0, $sformatf("waiting for the %s-flip to start", flip_b ? "B" : "A"));
                    if (edge_time >= latest_start)
                        fail($sformatf("%s-flip not started by the edge at %0.3f ns", flip_b ? "B" : "A",
                                       latest_start / 1000.0));
                end

            RUNNING: begin
                if (unit < on_units)
                    expect_outputs(closed_lines(phase, flip_b), 1'b0,
                                   $sformatf("%s, phase %0d unit %0d", flip_name(), phase, unit));
                else
                    expect_outputs(gap_lines(phase, flip_b), 1'b0,
                                   $sformatf("%s, gap after phase %0d", flip_name(), phase));
                if (unit < on_units) begin
                    unit++;
                end else if (phase < 7) begin
                    phase++;
                    unit = 0;
                end else begin
                    expecting = DONE_UNIT;
                end
            end

            DONE_UNIT: begin
                expect_outputs('0, 1'b1, $sformatf("%s, done", flip_name()));
                flips[flip_b][fast]++;
                expecting = CLOSING;
            end

            CLOSING: begin
                expect_outputs('0, 1'b0, $sformatf("%s, unit after done", flip_name()));
                if (req_a !== 1'b0 || req_b !== 1'b0)
                    fail($sformatf("latch not cleared by done (req_a %b, req_b %b)", req_a, req_b));
                expecting = QUIET;
            end
        endcase
        gated_edges_before = gated_edges;
    endtask

    always @(posedge clk) speed_at_edge = speed;

    always @(posedge dut.unit_clk) gated_edges++;

    always @(posedge req_a or posedge req_b)
        if (checking)
            request_seen();

    always @(negedge rst_n)
        if (checking)
            rstn_fell();

    always @(negedge clk)
        if (checking)
            sample();

    // The outputs may move only at a rising clock edge while a flip runs, or with RSTN low.
    always @(ctrl or done)
        if (checking && rst_n !== 1'b0) begin
            if (expecting == QUIET)
                fail($sformatf("output moved while idle: ctrl %b done %b", ctrl, done));
            else if (!on_rising_edge($time))
                fail($sformatf("output moved between clock edges: ctrl %b done %b", ctrl, done));
        end

    // Stimulus

    typedef enum {
        PLAIN,
        GRAZING,
        SPEED_TOGGLES,
        SPEED_BEFORE_START,
        FLIP_EN_MID_FLIP,
        FLIP_EN_BEFORE_START,
        FLIP_EN_OVER_TURN_OFF,
        RSTN_MID_FLIP,
        RSTN_BEFORE_START,
        RSTN_OVER_TURN_OFF
    } trip_t;

    int seed = 1;
    int trips = 0;
    int near_edge_requests = 0;
    int done_pulses = 0;

    always @(posedge done) done_pulses++;

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // A random moment in [earliest, earliest + span], kept 2 ps clear of every rising edge so that
    // RSTN and SPEED never race the clock.
    function automatic longint clear_of_edges(input longint earliest, input longint span);
        longint moment;
        longint into_period;
        moment = earliest + random_below(span + 1);
        into_period = (moment - FIRST_EDGE) % PERIOD;
        if (into_period < 2)
            moment += 2 - into_period;
        else if (into_period > PERIOD - 2)
            moment += PERIOD - into_period + 2;
        return moment;
    endfunction

    task automatic wait_until(input longint moment);
        if (moment > $time)
            #(moment - $time);
    endtask

    // From the turn-off to the unit after done of a slow flip
    localparam longint FLIP_SPAN = (2 + 7 * 7 + 2) * PERIOD;

    // Disturbances of one trip, timed from the comparator's turn-off
    task automatic disturb(input trip_t kind, input longint conduction_start, input longint turn_off);
        longint to_edge;
        to_edge = edge_at_or_after(turn_off + 1) - turn_off;
        case (kind)
            SPEED_TOGGLES:
                repeat (1 + random_below(4)) begin
                    wait_until(clear_of_edges(turn_off + 1, FLIP_SPAN));
                    speed = !speed;
                end

            // The sequencer is still idle here, so the flip takes the new speed.
            SPEED_BEFORE_START: begin
                wait_until(clear_of_edges(turn_off + 1, to_edge > 4 ? to_edge - 4 : 0));
                speed = !speed;
            end

            FLIP_EN_MID_FLIP: begin
                wait_until(turn_off + 3 * PERIOD + random_below(30 * PERIOD));
                flip_en = 1'b0;
                #(1_000 + random_below(2_000_000));
                flip_en = 1'b1;
            end

            FLIP_EN_BEFORE_START: begin
                wait_until(turn_off + 1 + (to_edge > 2 ? random_below(to_edge - 2) : 0));
                flip_en = 1'b0;
                #(1_000 + random_below(2_000_000));
                flip_en = 1'b1;
            end

            FLIP_EN_OVER_TURN_OFF: begin
                wait_until(conduction_start + 1 + random_below(turn_off - conduction_start - 2));
                flip_en = 1'b0;
                wait_until(turn_off + 1 + random_below(2_000_000));
                flip_en = 1'b1;
            end

            RSTN_MID_FLIP: begin
                wait_until(clear_of_edges(turn_off + 3 * PERIOD, 30 * PERIOD));
                rst_n = 1'b0;
                wait_until(clear_of_edges($time + 1_000, 2_000_000));
                rst_n = 1'b1;
            end

            RSTN_BEFORE_START: begin
                wait_until(clear_of_edges(turn_off + 1, to_edge > 4 ? to_edge - 4 : 0));
                rst_n = 1'b0;
                wait_until(clear_of_edges($time + 1_000, 2_000_000));
                rst_n = 1'b1;
            end

            RSTN_OVER_TURN_OFF: begin
                wait_until(clear_of_edges(conduction_start + 1, turn_off - conduction_start - 4 * PERIOD));
                rst_n = 1'b0;
                wait_until(clear_of_edges(turn_off + 1, 2_000_000));
                rst_n = 1'b1;
            end

            default: ;
        endcase
    endtask

    // One conduction of a pass device, ending with the comparator's turn-off at a given offset from
    // a rising clock edge, and the flip that should follow it
    task automatic trip(input bit side_b, input bit trip_fast, input trip_t kind, input longint offset);
        longint conduction;
        longint conduction_start;
        longint turn_off;
        int pulses_before;
        int flips_expected;

        trips++;
        pulses_before = done_pulses;
        case (kind)
            GRAZING, FLIP_EN_OVER_TURN_OFF, RSTN_MID_FLIP, RSTN_BEFORE_START, RSTN_OVER_TURN_OFF:
                flips_expected = 0;
            default:
                flips_expected = 1;
        endcase
        if (offset >= -NEAR_EDGE_PS && offset <= NEAR_EDGE_PS)
            near_edge_requests++;

        wait_until(clear_of_edges($time, 2 * PERIOD));
        speed = trip_fast;
        #(1_000 + random_below(2_000_000));

        // The turn-off goes up to one period past the conduction drawn here.
        if (kind == GRAZING)
            conduction = 20_000 + random_below(BLANK - 2 * PERIOD - 40_000);
        else
            conduction = BLANK + 20_000 + random_below(1_500_000);
        conduction_start = $time;
        turn_off = edge_at_or_after(conduction_start + conduction) + offset;
        if (side_b)
            conducting_b = 1'b1;
        else
            conducting_a = 1'b1;

        fork
            begin
                wait_until(turn_off);
                conducting_a = 1'b0;
                conducting_b = 1'b0;
            end
            disturb(kind, conduction_start, turn_off);
            wait_until(turn_off + FLIP_SPAN);
        join

        #(2 * PERIOD);
        if (done_pulses - pulses_before != flips_expected)
            fail($sformatf("trip %0d (%s, %s side): %0d flips, want %0d", trips, kind.name(),
                           side_b ? "B" : "A", done_pulses - pulses_before, flips_expected));
    endtask

    function automatic trip_t random_kind();
        int draw;
        draw = random_below(100);
        if (draw < 50) return PLAIN;
        if (draw < 58) return GRAZING;
        if (draw < 66) return SPEED_TOGGLES;
        if (draw < 70) return SPEED_BEFORE_START;
        if (draw < 78) return FLIP_EN_MID_FLIP;
        if (draw < 84) return FLIP_EN_BEFORE_START;
        if (draw < 88) return FLIP_EN_OVER_TURN_OFF;
        if (draw < 94) return RSTN_MID_FLIP;
        if (draw < 97) return RSTN_BEFORE_START;
        return RSTN_OVER_TURN_OFF;
    endfunction

    function automatic longint random_offset();
        if (random_below(4) == 0)
            return random_below(2 * NEAR_EDGE_PS + 1) - NEAR_EDGE_PS;
        return random_below(PERIOD);
    endfunction

    task automatic report();
        $display("flips served: A fast %0d, A slow %0d, B fast %0d, B slow %0d; requests within %0d ps of an edge: %0d",
                 flips[0][1], flips[0][0], flips[1][1], flips[1][0], NEAR_EDGE_PS, near_edge_requests);
        $display("failures = %0d", failures);
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        $display("seed %0d", seed);

        // Power-up reset with the clock running
        #1_000 rst_n = 1'b0;
        #(4 * PERIOD) rst_n = 1'b1;
        #(2 * PERIOD);
        expect_outputs('0, 1'b0, "after power-up reset");
        checking = 1'b1;

        // Requests swept across a clock edge in 1 ps steps
        for (int offset = -NEAR_EDGE_PS; offset <= NEAR_EDGE_PS; offset++)
            for (int side_b = 0; side_b < 2; side_b++)
                for (int trip_fast = 0; trip_fast < 2; trip_fast++)
                    trip(side_b, trip_fast, PLAIN, offset);

        // Every disturbance on both sides
        for (int kind = GRAZING; kind <= RSTN_OVER_TURN_OFF; kind++)
            for (int side_b = 0; side_b < 2; side_b++)
                trip(side_b, 1'b1, trip_t'(kind), PERIOD / 5);

        // Seeded random trips, the sides alternating as they do at the transducer
        for (int index = 0; index < RANDOM_TRIPS; index++)
            trip(index % 2, random_below(2), random_kind(), random_offset());

        #(4 * PERIOD);
        checking = 1'b0;
        for (int side_b = 0; side_b < 2; side_b++)
            for (int trip_fast = 0; trip_fast < 2; trip_fast++)
                if (flips[side_b][trip_fast] < MIN_FLIPS_EACH)
                    fail($sformatf("only %0d %s %s flips served", flips[side_b][trip_fast],
                                   side_b ? "B" : "A", trip_fast ? "fast" : "slow"));
        if (near_edge_requests < MIN_NEAR_EDGE)
            fail($sformatf("only %0d requests near a clock edge", near_edge_requests));
        report();
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        fail("time-out");
        report();
        $finish;
    end

endmodule
