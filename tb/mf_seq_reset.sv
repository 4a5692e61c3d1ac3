// Sequencer reset from unknown flops, with the clock stopped and with it running during reset

`timescale 1ps / 1ps

module mf_seq_reset_case #(
    parameter bit CLOCK_IN_RESET = 1'b0
) (
    output int   unknown_outputs,
    output logic finished
);

    localparam longint PERIOD = 25_000;
    // Longer than the longest flip, so the test still holds once the sequencer's reset is a
    // delayed copy of RSTN.
    localparam longint RESET_HOLD = 2_000_000;
    localparam longint SAMPLE = 5_000;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n;
    logic        speed = 1'b1;
    logic        flip_en = 1'b1;
    logic        req_a = 1'b0;
    logic        req_b = 1'b0;
    logic [10:0] ctrl;
    logic        done;
    bit          checking = 1'b0;

    mf_seq dut (.*);

    initial begin
        unknown_outputs = 0;
        finished = 1'b0;
    end

    initial forever begin
        wait (clock_on);
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    initial forever begin
        #(SAMPLE);
        if (checking && (^{ctrl, done}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.3f ns, clock %s in reset: ctrl %b done %b", $time / 1000.0,
                     CLOCK_IN_RESET ? "running" : "stopped", ctrl, done);
        end
    end

    // Latch stand-in, cleared by done
    always @(posedge done) begin
        req_a <= 1'b0;
        req_b <= 1'b0;
    end

    task automatic flip(input bit side_b);
        #(7_300);
        if (side_b)
            req_b = 1'b1;
        else
            req_a = 1'b1;
        for (int unit = 0; unit < 60 && done !== 1'b1; unit++)
            #(PERIOD);
        #(4 * PERIOD);
    endtask

    initial begin
        #(1_000);
        if ((^{ctrl, done}) !== 1'bx)
            $fatal(1, "outputs known before reset (ctrl %b done %b), so the flops did not start unknown", ctrl, done);

        rst_n = 1'b0;
        if (CLOCK_IN_RESET) begin
            #(RESET_HOLD / 2);
            clock_on = 1'b1;
            #(RESET_HOLD / 2);
        end else begin
            #(RESET_HOLD);
        end
        checking = 1'b1;
        #(10 * PERIOD + 3_100);
        rst_n = 1'b1;
        #(10 * PERIOD);
        clock_on = 1'b1;
        #(10 * PERIOD);

        flip(1'b0);
        flip(1'b1);
        finished = 1'b1;
    end

endmodule


module mf_seq_reset;

    localparam longint TIME_LIMIT = 20_000_000;

    int   unknown_stopped;
    int   unknown_running;
    logic finished_stopped;
    logic finished_running;

    mf_seq_reset_case #(.CLOCK_IN_RESET(1'b0)) stopped (.unknown_outputs(unknown_stopped), .finished(finished_stopped));
    mf_seq_reset_case #(.CLOCK_IN_RESET(1'b1)) running (.unknown_outputs(unknown_running), .finished(finished_running));

    initial begin
        wait (finished_stopped === 1'b1 && finished_running === 1'b1);
        $display("unknown_outputs = %0d", unknown_stopped + unknown_running);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "time-out: the flips after reset never ended");
    end

endmodule
