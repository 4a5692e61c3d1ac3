// Sequencer testbench against the phase table

`timescale 1ns / 1ps

module mf_seq_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        speed = 1'b1;
    logic        flip_en = 1'b1;
    logic        req_a = 1'b0;
    logic        req_b = 1'b0;
    logic [10:0] ctrl;
    logic        done;

    int failures = 0;
    int unknown_outputs = 0;

    mf_seq dut (.*);

    always #12.5 clk = !clk;

    // Rectifier latch, cleared by done
    always @(posedge done) begin
        req_a <= 1'b0;
        req_b <= 1'b0;
    end

    // Lines closed in each phase of an A-flip, read across the switch-line table
    function automatic logic [10:0] a_flip(input int phase);
        case (phase)
            1: return 11'b110_0000_0110;
            2: return 11'b011_0101_0110;
            3: return 11'b000_1101_0110;
            4: return 11'b000_1100_0011;
            5: return 11'b000_1110_1001;
            6: return 11'b011_0110_1001;
            7: return 11'b110_0000_1001;
            default: return '0;
        endcase
    endfunction

    function automatic logic [10:0] closed(input int phase, input bit flip_b);
        logic [10:0] lines;
        lines = a_flip(phase);
        if (flip_b)
            lines = {lines[10:6], lines[4], lines[5], lines[2], lines[3], lines[0], lines[1]};
        return lines;
    endfunction

    function automatic logic [10:0] expected(input int phase, input bit in_gap, input bit flip_b);
        return in_gap ? closed(phase, flip_b) & closed(phase + 1, flip_b) : closed(phase, flip_b);
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    task automatic check_outputs_known(input string when);
        if ((^{ctrl, done}) === 1'bx) begin
            unknown_outputs++;
            $display("FAIL at %0.1f ns: unknown output %s (ctrl %b, done %b)", $realtime, when, ctrl, done);
        end
    endtask

    // One flip from a request at a given offset into the clock period
    task automatic flip(input bit flip_b, input bit fast, input real offset_ns);
        int on_units;
        int waited;
        on_units = fast ? 4 : 6;
        speed = fast;

        @(posedge clk);
        #(offset_ns);
        if (flip_b)
            req_b = 1'b1;
        else
            req_a = 1'b1;

        // Start within three clock periods, one of them for the start flop
        waited = 0;
        @(negedge clk);
        while (ctrl == '0 && waited < 3) begin
            @(negedge clk);
            waited++;
        end
        if (ctrl == '0)
            fail("flip did not start");

        // A request arriving mid-flip must change nothing.
        speed = !fast;

        for (int phase = 1; phase <= 7; phase++) begin
            for (int unit = 0; unit <= on_units; unit++) begin
                logic [10:0] want;
                want = expected(phase, unit == on_units, flip_b);
                if (ctrl !== want || done !== 1'b0)
                    fail($sformatf("%s-flip phase %0d unit %0d: ctrl %b, want %b, done %b",
                                   flip_b ? "B" : "A", phase, unit, ctrl, want, done));
                @(negedge clk);
            end
        end

        if (done !== 1'b1 || ctrl !== '0)
            fail($sformatf("no done after phase 7 (ctrl %b, done %b)", ctrl, done));
        @(negedge clk);
        if (done !== 1'b0)
            fail("done is longer than one unit");
        if (req_a || req_b)
            fail("latch not cleared");

        // Clock gate closed, nothing moves
        repeat (3) @(negedge clk);
        if (dut.unit_clk !== 1'b0 || dut.busy !== 1'b0)
            fail("clock gate still open after the flip");
        repeat (10) begin
            @(negedge clk);
            if (ctrl !== '0 || done !== 1'b0)
                fail("output moved while idle");
        end
        speed = 1'b1;
    endtask

    initial begin
        // Power-up reset with the clock running
        #10 rst_n = 1'b0;
        repeat (4) @(negedge clk);
        check_outputs_known("in reset");
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check_outputs_known("after reset");
        if (ctrl !== '0 || done !== 1'b0)
            fail("outputs not idle after reset");

        flip(1'b0, 1'b1, 3.0);
        flip(1'b1, 1'b1, 20.0);
        flip(1'b0, 1'b0, 12.5);
        flip(1'b1, 1'b0, 0.0);

        // Requests across a clock edge in 1 ps steps
        for (int step = -3; step <= 3; step++)
            flip(step[0], 1'b1, 25.0 + 0.001 * step);

        // A set latch is served whatever flip_en does.
        flip_en = 1'b0;
        flip(1'b0, 1'b1, 5.0);
        flip_en = 1'b1;

        // flip_en falling between the request and the first gated edge
        @(posedge clk);
        #2 req_b = 1'b1;
        #3 flip_en = 1'b0;
        repeat (45) @(negedge clk);
        if (req_b)
            fail("flip with flip_en dropped before the first edge never ended");
        flip_en = 1'b1;

        // flip_en falling mid-flip still ends with done
        req_b = 1'b1;
        repeat (10) @(negedge clk);
        flip_en = 1'b0;
        repeat (40) @(negedge clk);
        if (req_b)
            fail("flip with flip_en dropped never ended");
        flip_en = 1'b1;

        // Reset mid-flip leaves every output low
        req_a = 1'b1;
        repeat (10) @(negedge clk);
        rst_n = 1'b0;
        req_a = 1'b0;
        @(negedge clk);
        check_outputs_known("after reset mid-flip");
        if (ctrl !== '0 || done !== 1'b0)
            fail("outputs not cleared by reset mid-flip");
        rst_n = 1'b1;
        flip(1'b0, 1'b1, 7.0);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #100000;
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
