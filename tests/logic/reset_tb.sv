// emelna_sar reset test

`timescale 1ns / 1ps

module reset_tb;

    // Every input starts unknown
    logic       CLK;
    logic       EN;
    logic       PD;
    logic       TRACK;
    logic       CMP;
    logic [4:0] CODE;
    logic       DONE;
    logic       HALF;
    logic       STROBE;
    logic       PROBE_LOW;
    logic       PROBE_HIGH;

    logic [9:0] unknown;
    integer     samples;
    integer     checks_seen;

    emelna_sar dut (
        .CLK        (CLK),
        .EN         (EN),
        .PD         (PD),
        .TRACK      (TRACK),
        .CMP        (CMP),
        .CODE       (CODE),
        .DONE       (DONE),
        .HALF       (HALF),
        .STROBE     (STROBE),
        .PROBE_LOW  (PROBE_LOW),
        .PROBE_HIGH (PROBE_HIGH)
    );

    // Mark every output bit that is not 0 or 1
    task automatic sample();
        logic [9:0] outputs;
        outputs = {CODE, DONE, HALF, STROBE, PROBE_LOW, PROBE_HIGH};
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
        end
        if (PROBE_LOW === 1'b1)
            checks_seen++;
        samples++;
    endtask

    // Sample after each edge, so that STROBE is seen with CLK low too
    task automatic clock_periods(input int periods);
        repeat (periods) begin
            #500 CLK = 1'b1;
            #10 sample();
            #490 CLK = 1'b0;
            #10 sample();
        end
    endtask

    function automatic int count_ones(input logic [9:0] bits);
        count_ones = 0;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            count_ones += (bits[bit_index] === 1'b1);
    endfunction

    initial begin
        unknown = '0;
        samples = 0;
        checks_seen = 0;

        // Assert PD from the unknown start
        #100;
        $display("reset test: outputs before PD are %b %b %b %b %b %b", CODE, DONE, HALF, STROBE, PROBE_LOW, PROBE_HIGH);
        PD = 1'b1;
        #10 sample();
        $display("reset test: outputs after PD are %b %b %b %b %b %b", CODE, DONE, HALF, STROBE, PROBE_LOW, PROBE_HIGH);

        // Clock with PD high while EN, TRACK and CMP stay unknown
        CLK = 1'b0;
        clock_periods(3);

        // Release PD and idle
        EN    = 1'b0;
        TRACK = 1'b0;
        CMP   = 1'b0;
        #200 PD = 1'b0;
        clock_periods(4);

        // Run one search with a changing decision
        EN = 1'b1;
        for (int period = 0; period < 12; period++) begin
            CMP = period[0];
            clock_periods(1);
        end
        $display("reset test: outputs after a search are %b %b %b", CODE, DONE, HALF);

        // Track with decisions that move the code down
        TRACK = 1'b1;
        CMP   = 1'b1;
        clock_periods(40);
        $display("reset test: outputs after tracking are %b %b %b, %0d probe samples", CODE, DONE, HALF, checks_seen);

        $display("reset test: %0d samples, unknown bits %b", samples, unknown);
        if (checks_seen == 0)
            $display("reset test: no check ran, so the check registers were not covered");
        $display("unknown_outputs = %0d", count_ones(unknown) + (checks_seen == 0 ? 10 : 0));
        $finish;
    end

endmodule
