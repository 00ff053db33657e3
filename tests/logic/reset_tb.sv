// emelna_sar reset test

`timescale 1ns / 1ps

module reset_tb;

    // Every input starts unknown
    logic       CLK;
    logic       EN;
    logic       PD;
    logic       CMP;
    logic [4:0] CODE;
    logic       DONE;
    logic       HALF;

    logic [6:0] unknown;
    integer     samples;

    emelna_sar dut (
        .CLK  (CLK),
        .EN   (EN),
        .PD   (PD),
        .CMP  (CMP),
        .CODE (CODE),
        .DONE (DONE),
        .HALF (HALF)
    );

    // Mark every output bit that is not 0 or 1
    task automatic sample();
        logic [6:0] outputs;
        outputs = {CODE, DONE, HALF};
        for (int bit_index = 0; bit_index < 7; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
        end
        samples++;
    endtask

    task automatic clock_periods(input int periods);
        repeat (periods) begin
            #500 CLK = 1'b1;
            #10 sample();
            #490 CLK = 1'b0;
        end
    endtask

    function automatic int count_ones(input logic [6:0] bits);
        count_ones = 0;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            count_ones += (bits[bit_index] === 1'b1);
    endfunction

    initial begin
        unknown = '0;
        samples = 0;

        // Assert PD from the unknown start
        #100;
        $display("reset test: outputs before PD are %b %b %b", CODE, DONE, HALF);
        PD = 1'b1;
        #10 sample();
        $display("reset test: outputs after PD are %b %b %b", CODE, DONE, HALF);

        // Clock with PD high while EN and CMP stay unknown
        CLK = 1'b0;
        clock_periods(3);

        // Release PD and idle
        EN  = 1'b0;
        CMP = 1'b0;
        #200 PD = 1'b0;
        clock_periods(4);

        // Run one search with a changing decision
        EN = 1'b1;
        for (int period = 0; period < 12; period++) begin
            CMP = period[0];
            clock_periods(1);
        end
        $display("reset test: outputs after a search are %b %b %b", CODE, DONE, HALF);

        $display("reset test: %0d samples, unknown bits %b", samples, unknown);
        $display("unknown_outputs = %0d", count_ones(unknown));
        $finish;
    end

endmodule
