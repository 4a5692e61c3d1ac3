// The first-cut sequencer, kept as the capture sweep's known failing case
// Flip sequencer. A request from the rectifier latch opens the clock gate, and we then walk
// the seven switch phases, each held for `on` units of the 25 ns clock and followed by a
// one-unit gap, before done pulses for one unit to clear the latch. Only the unit counter sees
// every clock edge, while the step register runs on a second clock gate that opens for a
// single edge at the end of each step.

`timescale 1ns / 1ps

module mf_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        speed,
    input  logic        flip_en,
    input  logic        req_a,
    input  logic        req_b,
    output logic [10:0] ctrl,
    output logic        done
);

    // Steps: 0 idle, 1 to 14 alternate phase and gap (odd is phase (step + 1) / 2), 15 done.
    // busy is still high through the done unit, so the edge that lowers done always arrives
    // and the clock gate closes with done low.
    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] LAST_GAP = 4'd14;
    localparam logic [3:0] DONE = 4'd15;

    logic [3:0] step;
    logic [2:0] unit;
    logic       flip_b;
    logic       fast;
    logic       busy;
    logic       start;
    logic       advance;
    logic       unit_clk;
    logic       step_clk;

    assign busy = (step != IDLE);
    assign start = (step == IDLE) && flip_en && (req_a || req_b);

    // Clock gates
    sg13g2_lgcp_1 unit_gate (.CLK(clk), .GATE(req_a | req_b | busy), .GCLK(unit_clk));
    sg13g2_lgcp_1 step_gate (.CLK(unit_clk), .GATE(advance), .GCLK(step_clk));

    // Step length
    always_comb begin
        if (step == IDLE)
            advance = start;
        else if (step[0] && step != DONE)
            advance = (unit == (fast ? 3'd3 : 3'd5));
        else
            advance = 1'b1;
    end

    // Unit counter
    always_ff @(posedge unit_clk or negedge rst_n) begin
        if (!rst_n)
            unit <= '0;
        else if (advance)
            unit <= '0;
        else
            unit <= unit + 3'd1;
    end

    // Step register
    always_ff @(posedge step_clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= IDLE;
            flip_b <= 1'b0;
            fast <= 1'b0;
            done <= 1'b0;
        end else begin
            if (step == IDLE) begin
                flip_b <= !req_a;
                fast <= speed;
            end
            step <= step + 4'd1;
            done <= (step == LAST_GAP);
        end
    end

    // Phases in which each line is closed in an A-flip, bit p - 1 for phase p
    function automatic logic [6:0] closed_in(input int line);
        case (line)
            0: closed_in = 7'b1111000;
            1: closed_in = 7'b0001111;
            2: closed_in = 7'b0000111;
            3: closed_in = 7'b1110000;
            4: closed_in = 7'b0000110;
            5: closed_in = 7'b0110000;
            6: closed_in = 7'b0111110;
            7: closed_in = 7'b0011100;
            8: closed_in = 7'b0100010;
            9: closed_in = 7'b1100011;
            10: closed_in = 7'b1000001;
            default: closed_in = 7'b0;
        endcase
    endfunction

    logic [2:0]  phase;
    logic        gap;
    logic [10:0] lines_a;

    assign phase = step[3:1] + {2'b0, step[0]};
    assign gap = !step[0];

    // In a gap only the lines closed on both sides of it stay high.
    always_comb begin
        for (int k = 0; k < 11; k++) begin
            logic [7:0] closed;
            closed = {1'b0, closed_in(k)};
            if (step == IDLE || step == DONE)
                lines_a[k] = 1'b0;
            else if (gap)
                lines_a[k] = closed[phase - 3'd1] && closed[phase];
            else
                lines_a[k] = closed[phase - 3'd1];
        end
    end

    // A B-flip swaps the terminal pairs (L0, L1), (L2, L3) and (L4, L5).
    assign ctrl = flip_b
        ? {lines_a[10:6], lines_a[4], lines_a[5], lines_a[2], lines_a[3], lines_a[0], lines_a[1]}
        : lines_a;

endmodule
